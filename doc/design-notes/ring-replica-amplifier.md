# Ring replica loop

The replica amplifier sets the gate of the stage loads so that four stage loads in parallel drop 3/7 of
vdd while they carry the DAC current. It is a two-stage amplifier: a 1600-fin lvt pair on an 800-fin lvt
PMOS mirror, then a PMOS common-source stage at the mirror's current density, so its output sits at the
mirror's level and its offset stays under 2 mV at every corner.

## Range

The first loop used a five-transistor amplifier, whose output could not fall below about 0.2 V. At the
fast corner the loads needed a lower gate voltage, and the loop lost control of the swing. A symmetric
current-mirror amplifier replaced it, and the present two-stage amplifier reaches close to either rail.

## Stability and settling

With 100 fF of Miller capacitance the replica loop oscillated at ff_cold and moved the ring's period by
5 %. With 1 pF and a second stage at four times the tail current it settled a 10 % step of its current in
3 ns. It now has 4 pF and a 2 pF hold capacitor on its output, and the stage loads take that output
through 500 ohm, so the loads' kick-back as the ring starts is spread over 2 pF.

The ring still took 5 ns to settle to 0.05 % after its start, in every deck. The cause was the swing and
common-mode targets, which shared one resistor divider: the common-mode amplifier's input device has its
drain on the tail gate, and as that gate moved during start-up it kicked the shared tap, which the
replica amplifier then followed with its own time constant. Each target now has a divider of its own,
and the ring's period is within 0.02 % of its final value 2 ns after the start (exploratory deck of the
cells, tt and ss_cold, schematic). The ring bench measures from 2 ns, and its data-activity run from
3 ns, because that run compares two segments to 0.01 %.
