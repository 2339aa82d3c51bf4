"""partrim's model of errors and noise: equations, fit to block runs, trim-yield record."""
