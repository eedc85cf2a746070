* reuref_ptat, extracted (datasheet test case)
