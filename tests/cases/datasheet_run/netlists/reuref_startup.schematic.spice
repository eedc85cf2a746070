* reuref_startup, schematic (datasheet test case)
