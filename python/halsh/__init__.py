"""halsh measurement code: spectra, worst-case picks, trim, kT/C and ngspice raw files."""
