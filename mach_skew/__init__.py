"""mach-skew: the sampling-clock PLL of a time-interleaved ADC, sized from the converter's budgets."""
