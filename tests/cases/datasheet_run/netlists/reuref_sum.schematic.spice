* reuref_sum, schematic (datasheet test case)
