# Ring replica loop ran out of range

The replica loop that sets the ring's PMOS load bias used a five-transistor amplifier, whose output could
not fall below about 0.2 V. At the fast corner the loads needed a lower gate voltage, and the loop lost
control of the swing.

The amplifier is now a symmetric current-mirror amplifier with larger loads, whose output reaches close to
ground.
