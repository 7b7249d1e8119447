# Offset bench cost

A corner point of the offset bench takes more CPU time than the plan's 200 seconds. Each ngspice cycle of
the sixteen slices costs about 3 CPU seconds at a 4 ps step, about 0.2 s for each seed's CTLE stage and
sampler, and a point runs 120 to 155 such cycles:

| run at each temperature | cycles |
|---|---|
| code 0 search at the corner | 18 |
| step code search (-16 or 15) | 17 |
| end code searches, -64 and 63, for the reach | 22 |
| code 0 search at another temperature, about the corner's own edges | 15 |
| residual search at one set of codes | 15 |

The latch's hysteresis makes every offset a pair of edges, which takes 15 to 18 decisions where a single
threshold would take 8 or 9 (design note "Sampler threshold follows its last decision").
The case of codes frozen from one temperature end to the other adds the other end at the corners at -40
and 125 C, and both ends at tt, so tt runs five ngspice decks and the other corners three. Each deck also
needs its operating point, 5 to 30 s for sixteen latches.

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

## Result

| corner | CPU seconds |
|---|---|
| tt | 536 |
| ss_hot | 321 |
| ss_cold | 320 |
| ff_cold | 480 |

(offset bench, schematic, through signoff sim on a machine shared with other runs.) A latch whose
threshold does not follow its last decision would let each search find one edge and cut about 40 % of
the cycles. ss_hot and ss_cold repeat the same frozen-code case, at the same process and supply, so the
case could be held at ss_cold alone.
