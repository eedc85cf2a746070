* reuref_ctat, schematic (datasheet test case)
