"""Edge-by-edge model of the SG13G2 sampling-clock ADPLL."""
