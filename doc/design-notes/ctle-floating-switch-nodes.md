# CTLE peak switches pumped below ground

The switched degeneration capacitors of the CTLE hang on FinFET switches. With a switch open, its
inner node floated, and PRBS data pumped it through the capacitor to about -0.2 V, which turned the open
switch partly on and moved the peaking with the data pattern.

Each switch node now has a 50 kohm keeper to vss, which holds it at ground when the switch is open and
costs nothing at 8 GHz.
