# Clock spacing read from single clocks

The lane bench measures the spacing of the eight buffered clocks on its own seeded ring and gives it to
the model, which places each sampler's decision by it. At tt, seed 1, it read phase 3 at +36.5 ps from
3 T/8, while the other seven lay within 6 ps. The model's edge sampler E1 then sat 0.6 UI from the other
three, so the model lane never settled on a 1010 and its pull-in could not be measured.

The spacing was read from each clock's own rising crossings of one level, the mean of all eight clocks.
Mismatch spreads the buffers' output common modes over about 40 mV (0.555 to 0.595 V at tt in the
pre-check), and a crossing against a level that lies off a clock's own middle moves by far more than a
picosecond on a 0.24 V swing at 4 GHz. The samplers see each clock pair differentially. Read from the
differential crossings of ck3 and ck7 in the same run, phase 3 lay about 2 ps from 3 T/8, and in the
pre-check of that run all eight pairs lay within 2.7 ps of each other.

The bench now reads phase k from the differential crossings of ck(k) and ck(k + 4), with a test that
moves one pair's common mode by 40 mV and leaves its phase where it was. The same seeded lane then read
+1.24 to −1.32 ps at band 3 (`signoff sim signoff/revolvingphase.toml lane --corner tt --at wire_scale=1`,
schematic, commit 6a5ba8e).
