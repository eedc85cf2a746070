* reuref_trim, schematic (datasheet test case)
