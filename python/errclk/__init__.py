"""errclk: design scripts, measurements and the loop model."""
