# Logic paths at the ring's top frequency

The logic must close timing with clk_1g at the ring's top frequency divided by four, about 1.45 GHz, so
clk_word runs at up to 725 MHz (1380 ps). Before the flow existed, each module was mapped alone with
Yosys and ABC onto the ASAP7 RVT slow libraries of the flow's platform, with the clock period as ABC's
delay target, and its register-to-register paths were timed with OpenSTA. This is an estimate only: no
placement, no wires, no clock tree and no derate.

Mapped without buffering, the eye scan's worst path took 1542 ps, from the sampler's decisions through
the change flags, the burst's quiet gap and its compare, into the enables of about 70 flip-flops, and
failed by 204 ps. The trim search failed by 478 ps on the fan-out of its state decode. With ABC's
buffering and sizing (a driving cell and load given to it) both met, the scan by only 173 ps. The
change flags of each word are now registered before the burst logic, which raised the scan's slack to
428 ps.

| module | clock | period | worst slack (estimate) |
|---|---|---|---|
| eye_scan | clk_word | 1380 ps | 428 ps |
| trim_search | clk_word | 1380 ps | 680 ps |
| integral_path | clk_word | 1380 ps | 543 ps |
| prbs_checker | clk_word | 1380 ps | 367 ps |
| frequency_counter (clk_1g side) | clk_1g | 690 ps | 100 ps |
| word_stage | clk_1g | 690 ps | 545 ps |
| sequencer, register_block | clk_ref | 8000 ps | over 6 ns |

The clk_1g counter meets with the least margin because ABC stops improving it once it meets its target.
