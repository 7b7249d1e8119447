"""revolvingphase bench and model code."""
