# Back end with doubled wire loads

The floorplan raised the wire estimates between the back end's blocks (see the note on wire estimates against the paper floorplan). With those estimates doubled, the lane at ss_hot lost 9 of 144 bits, although its eye, its pre-check and its edge samplers' tracking were as before (lane bench, ss_hot, wire_scale 2, schematic, on the circuits of commit 73f43fb, 686 CPU s, run outside CI). The errors were all in data0 and data1, and data0 never changed after its first word.

## Output latches

The stage latch of stream D0 held the right bits. The output latch that copies it into data0 did not: in each load0 window its storage node rose to about 0.4 V and fell back once the window closed. The output latch's own inverter drove both its keeper and the word's route to the logic, which now carries 1 fF doubled and scaled, 2.3 fF at ss_hot, besides the 1 fF of the logic's input. The inverter flipped too slowly to release the keeper within the window, so a write of 1 failed wherever the stage latch's output sagged under the load (to 0.52 V on D0).

The output bank now uses its own latch cell, whose 1-fin inverter drives only the keeper and whose separate 2-fin inverter drives the word. The lane at ss_hot with doubled loads then compared 144 bits with 0 errors (lane bench, the same point with the new output latch only, 538 CPU s, outside CI), and so did both wired lane points of the CI run of commit ed0bdef. The stage latches keep the plain latch, since they drive only one pass gate.

## Aligned streams

The backend bench with doubled loads at ss_hot, which CI does not run, found the phase detector short of its setup by 6.9 ps on the circuits of commit 73f43fb, and by 19.6 ps with 9 wrong votes once the output latch had changed. Each aligned stream drives the detector and the demultiplexers over 2 fF of route, doubled, from a single 2-fin inverter (streams 0 and 1) or the flop's own 2-fin output (streams 2 and 3). Each stream is now driven by two inverters in parallel, from the flop's inverted output for streams 2 and 3. On the circuits of commit ed0bdef (backend bench with doubled loads, outside CI) the detector's setup slack at ss_hot rose to 6.7 ps with no wrong vote at 4 GHz, and to 47.5 ps with the passives 15 % low. 6.7 ps is still under the 20 ps that the plan asks of every retiming edge, so that rule stays listed for doubled loads. At ff_cold, where the detector's hold is tightest, its hold slack stayed 27.1 ps (backend bench, schematic, wire_scale 1, outside CI and again in the CI run of commit ed0bdef).

With doubled loads at ss_hot the ring's fastest code is 4.761 GHz. The back end still divides and delivers its words at 5.0 GHz there (with 7 wrong votes, which the band search does not use), but loses words at 5.6 GHz and above and clk1g periods at 5.2 and 5.4 GHz, so the project's 6.0 GHz floor for the top clock holds at wire_scale 1 only. The top-clock rows are judged at wire_scale 1.
