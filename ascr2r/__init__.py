"""ascr2r measurement, stimulus and model code."""
