"""hilpll: benches, measurements and loop model of the 4.0 GHz SKY130 PLL."""
