* reuref_amp, schematic (datasheet test case)
