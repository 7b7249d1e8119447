# Offset bench cost

A corner point of the offset bench takes more CPU time than the plan's 200 seconds. The transient runs at
a 4 ps step, so each 250 ps cycle of the sixteen slices takes about 65 time points and 3.5 Newton
iterations a point, and nearly all of the time goes into evaluating the FinFETs. A cycle costs 2.5 to 4
CPU seconds, depending on the corner and on how busy the machine is, and a point runs 112 to 143 cycles:

| run at each temperature | cycles |
|---|---|
| code 0 search at the corner | 16 |
| step code search (-16 or 15) | 15 |
| end code searches, -64 and 63, for the reach | 22 |
| code 0 search at another temperature, about the corner's own edges | 14 |
| residual search at one set of codes | 14 |

The latch's hysteresis makes every offset a pair of edges (design note "Sampler threshold follows its last
decision"). The case of codes frozen from one temperature end to the other adds the other end at the
corners at -40 and 125 C, and both ends at tt, so tt runs five ngspice decks and the other corners three.
Each deck also needs its operating point, 5 to 40 s for sixteen latches at -40 C.

## Attempts

1. The first search ran as behavioural sources inside the circuit, a small state machine of capacitors
   charged in windows after each decision. Its steep window and decision functions took 7 Newton
   iterations a time point instead of 3, and a 16-seed deck ran 5 times slower than the bare circuit.
   The search now runs in ngspice's control language: the transient pauses after each decision, the
   script reads the masters and alters the drive sources, and the circuit holds no behavioural source.
2. With every node saved, each control statement searched about 4400 vectors by name, and the script
   took 64 of a run's 204 s. The deck now saves only the vectors that the script and the analysis read,
   and the script works on vectors of sixteen elements, one a seed; the script then takes under 1 s.
3. A 5 ps step stopped at -40 C with a time step too small while sixteen latches regenerated together,
   at tt and ff_cold. The step stays at 4 ps, where a 0.2 mV staircase on one seed gave the same edges
   as at 1 ps.
4. At -40 C the operating point of sixteen latches failed in gmin and source stepping and then ran the
   transient operating point for minutes. A 10 Gohm shunt on every node (as the lane bench uses) makes
   it converge at every corner.
5. One bias cell now serves every slice, as one serves every sampler of a lane, which removed 16 % of
   the devices. The code 0 search at the second and third temperatures starts about the corner's own
   edges, 25 mV to either side, since the offsets moved by under 4 mV at the stage input between
   temperatures. The frozen codes scale the trim at the other temperature where they lie 8 or more codes
   from 0, in place of a step code search there. A first version took the scale from any frozen code on
   the search's side: at ss_hot a seed frozen at -1 took its scale from one step, was trimmed 8 codes too
   far at -40 C and read 9.9 mV at 125 C. Nearer codes now take the other temperature's step.
6. Steps of 6 and 8 ps, with gear integration, with 40 Newton iterations allowed a time point, and with
   a breakpoint source that forces small steps around each clock edge, all stopped at ff_cold and -40 C
   with a time step of 1e-23 s within 15 ps of a decision edge (two seeds, outside CI). At tt a 6 ps
   step gave the same edges at 20 % less CPU time, but the step must hold at every corner.
7. Two seeds in a deck cost 13 CPU seconds a seed for the corner's first deck, against 11 s a seed with
   sixteen (tt, outside CI), so splitting the seeds into smaller decks saves nothing.
8. Each search now narrows the limits of one edge by the other's before it places a probe: the falling
   edge lies below the rising one, and by at most a set width at the stage input. That width was 30 mV
   in the trials below; it is now 100 mV, since with the hold gate 0.2 vdd above the track gate the
   band at ff_cold reached about 40 mV there and the probes then stopped short of the rising edge. The
   edges are read with the same order: where a latch's band is under a millivolt or so, the probes may
   never put a 0 below the rising edge after a 0, and that end then takes the falling edge's lower end.
   On four seeds at ss_cold the step code search then bracketed its edges within 0.6 to 1.4 mV in 15
   cycles, where the plain search left 1.3 to 3.1 mV (outside CI). With that, the code 0 search runs 15
   cycles over 80 mV either side, the step code search 14 cycles over 100 mV, the near code 0 search 13
   cycles over 40 mV and the residual searches 13 cycles over 50 mV, in place of 17, 16, 14 and 14
   cycles over 80, 120, 25 and 32 mV. Narrower limits (50, 80, 20 and 24 mV) held with the hold gate
   0.14 vdd above the track gate, but with 0.2 vdd two seeds' edges at ss_hot lay beyond the residual
   search's 24 mV.
9. The new trim DAC has 55 devices against the old one's 61, which cut the deck from 1556 FinFETs to 1460.

## Result

| corner | CPU seconds before | CPU seconds, hold gate 0.14 vdd, two runs | CPU seconds, 0.2 vdd | Newton iterations before, 0.14 vdd, 0.2 vdd |
|---|---|---|---|---|
| tt | 536 | 475, 524 | 531 | 34477, 30608, 32170 |
| ss_hot | 321 | 393, 408 | 385 | 26044, 23217, 24372 |
| ss_cold | 320 | 393, 442 | 385 | 26922, 23868, 24956 |
| ff_cold | 480 | 385, 420 | 440 | 28389, 25086, 27024 |

(offset bench, schematic, through signoff sim on a machine shared with other runs.) The runs with the hold
gate 0.14 vdd above the track gate used the narrower limits of attempt 8, and those with 0.2 vdd the wider
ones, 112 cycles a point (143 at tt) against 120 (152) before. The CPU time of one Newton iteration on
decks of the same size moved from 9 to 12 ms in the earlier runs to 15 to 17 ms in these, with the
machine's load, so the CPU seconds do not compare across the columns. The iteration count does not move
with the load: it fell by 5 to 7 % with the wider limits, and the devices by 6 %, so a point now costs
about 88 % of the earlier one's work. The plan's 200 s is still missed by about a factor of two, and the
cuts that remain would drop a figure: one temperature end for the frozen codes, the end code searches, or
seeds.

A latch whose threshold does not follow its last decision would let each search find one edge and cut
about 40 % of the cycles (design note "Sampler threshold follows its last decision"). ss_hot and ss_cold
repeat the same frozen-code case, at the same process and supply, so the case could be held at ss_cold
alone.
