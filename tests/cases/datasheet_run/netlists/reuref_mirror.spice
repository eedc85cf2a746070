* reuref_mirror, extracted (datasheet test case)
