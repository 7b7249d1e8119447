# Two decks at once in one folder read a half-written .spiceinit

The project's CI run of commit 8c7dd6e failed on the backend bench at ss_cold: one characterisation deck stopped with "Error on line 4 or its substitute:", and every backend row at that corner gave no value. The same commit's circuits had passed three whole CI runs on clean clones here (ed0bdef, 254f5be and 57bb418), and the backend bench at ss_cold passed again when run alone on 8c7dd6e (`signoff sim` of that one point, schematic, outside CI: 207 s of CPU, top clock 6.100 GHz with 0 errors).

Cause: the backend, sampler, ring, model and trim benches run two decks at once in one point's folder, and the runner rewrote the folder's .spiceinit (one thread, and the BSIM-CMG library) in place before every deck. A second ngspice that started while the first write had just truncated the file read it empty, ran without the device library, and failed on the first transistor card. One characterisation deck of that local point (latch_setup1), run again with ngspice alone on an empty .spiceinit outside CI, prints exactly that line, followed by the card of the converter's first input device and "Unable to find definition of model nmos_slvt". The runner's error report had kept only the line that matched its failure pattern, so the card and the reason did not reach the CI output.

Fix: the runner writes .spiceinit once, through a file of its own that is renamed over it, and leaves an unchanged one alone, so no ngspice can read a partial file. Its error report now keeps the two lines after an "Error on line". Both have unit tests.
