"""etfuse measurements: ngspice runner, trip-point search and command benches."""
