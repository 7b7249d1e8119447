# Wire estimates against the paper floorplan

The slice was placed on paper (`make floorplan`) to check the global wire estimates that the netlists carry. The placement puts the eight samplers in two columns of four on either side of a vertical spine, with their latches at the spine and their passives outwards. The front end sits above the spine, and the aligner, the ring core with its four buffers and the back end sit below it. Each clock buffer sits at the seam where one ring stage hands its phase to the next, so the ring's own nodes stay short and the longer run is taken on the buffered side.

The first placement stacked the four buffers in the spine above a ring laid out of ring order. Its phases came to 1.2 to 1.8 fF, above the 1 fF that the ring carries on each phase, and the first ring order had two diagonal hops. Laying the stages out in ring order and moving each buffer to its seam brought every phase to 0.95 fF. The clock routes then grew to 17 to 23 um, and they are matched in length to the longest, 4.38 fF against the 5 fF estimate.

Nets between blocks at the lane level were the real finding. The figures in this note are those of the first floorplan, before the back end's drivers and output latches changed the block areas a little; the page "Global wire estimate" gives the present ones. The CMOS clocks c2 and c6, the aligned streams and the phase detector's votes carried only the 0.15 fF of a local net, although each of them crosses from one block to another. The floorplan gave c2 3.01 fF (it reaches the aligner, detector, divider and demultiplexers), c6 2.09 fF, each aligned stream 1.95 fF and each vote 2.75 fF, because the votes run down to the proportional units at the corner of the ring's replica. The sampler outputs reach 2.31 fF from the farthest row, against 2 fF, and the words to the logic had no wire estimate at all (0.88 fF on paper).

Each of these was raised to the floorplan figure rounded up to the next 0.5 fF: c2 3.5 fF, c6 2.5 fF, the aligned streams 2 fF, the votes 3 fF, the sampler outputs 2.5 fF and the words 1 fF. The back-end bench takes its copies of these loads from the lane's netlists, so it cannot drift from them. No estimate was lowered. The sampler inputs (4.21 fF against 8 fF) and clk1g (1.10 fF against 10 fF) keep their larger estimates.

Raising the sampler output's load broke the back-end bench at ss_hot before any row was judged. The bench places each converter's input change so that its output switches 40 to 60 ps after the phase, and it characterises that converter on a 2 fF load. With 2.5 fF on the real outputs they switched 40.4 to 65.1 ps after their phases, and the bench stopped (backend bench, ss_hot, schematic, outside CI). The characterising converter now takes the same load from the sampler's netlist.

With 3.5 fF of route on c2, the back end failed the crossed row backend_top_clock_fast_passives: 6 output bits wrong at 6.17 and 5.8 GHz on ss_hot transistors with resistors and capacitors 15 % low, none at 5.6 GHz (backend bench, schematic, outside CI, 390 CPU s). The converter that made c2 was sized for a sampler output. Its c2 now peaked at 0.47 V instead of 0.56 V, and stayed above half the supply for 39 to 44 ps of the period instead of 52 ps (the backend bench's 6.17 GHz deck on that crossing, schematic, outside CI, against the same deck of the last `make crossed-corners` run), so the demultiplexers' load windows shrank again. Each of the two working converters now drives its clock through three inverters into ten (the CMOS clock level), which adds about 15 ps to c2 and c6 at ss_hot and restores a rail-to-rail clock; the crossed row then read 0 bits wrong at 6.167 GHz, outside CI and again in the CI run of commit ed0bdef. The six dummy converters stay bare, since the driver adds no load on the buffered clocks.
