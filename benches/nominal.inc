* Band code 2 (band1 set, band0 clear) at vtune 0.6 V sits at 2.44 GHz at typical
.param nominal_band0=0 nominal_band1=1 nominal_tune=0.6
