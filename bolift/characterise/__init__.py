"""ngspice characterisation of the library's cells into Liberty."""
