"""ngspice characterisation of imslice cells (benches, sizing sweeps)."""
