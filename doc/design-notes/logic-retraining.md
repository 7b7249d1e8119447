# Retraining over data and the end of every training path

## Restart through TRIM

A restart used to return the sequencer to RESET and then to TRIM, whatever the line carried. After a
drift flag the link partner keeps sending data, and the trim search then drives each sampler's code
wherever the data's ones density leads it. The restart_on_prbs_tt case run on the logic of commit
40abd9b (a copy of its `rtl/` with the present testbench, `tb/run.py`, typical parameter set) ran TRIM
on PRBS7 and moved the trims from 7 0 3 −1 3 −8 −8 −6 to −9 9 12 −10 19 10 −19 −9, up to 27 codes, before
it locked again.

A restart now keeps the trims and goes from RESET straight to BAND, and only CONTROL bit 4 (or the first
training after reset) runs TRIM. The trim search first holds every trim at +40 codes for one window and
at −40 codes for another, and refuses the line when a sampler's decisions change in both. The rule asks
for both windows because one window alone would refuse a good idle line. An offset drawn within ±60 mV,
as in the trim case (e2 at −50.55 mV from seed 2024), can sit 2 mV from balance at one probe code, where
the model's 1.3 mV of noise flips its decisions, while it lies about 100 mV from balance at the other.
Data flips every sampler at both codes. A refused or abandoned search restores the last good codes.

## Paths past 40 µs

Each state's time-out bounded only its own state. The DAC time-out was 8191 reference cycles (65.5 µs)
and allowed two band steps, and one DAC search takes 2188 cycles (17.5 µs), so a ring that no kept band
could reach ran three DAC searches. The band_retry_fail case on the logic of commit 40abd9b ended in FAIL
with cause 4 at 55.33 µs.

The sequencer now makes one band step only, because a second one would need a third DAC search and
could not end within 40 µs. A training limit of 4960 reference cycles (39.68 µs), counted from the end
of RESET through TRIM, BAND, DAC and LOCK, fails with the time-out cause of the state it stops. A path
with one band step from start band 7 locks at 39.10 µs on tt's set and 39.12 µs on ss_hot's, the same
path with no neighbouring band ends in FAIL at 38.52 µs, and the same path without data ends at the
limit at 39.85 µs (logic bench, commit c82a21b, RTL around the model). The margin left to a path with a
band step is about 0.7 µs of lock time.

## Start band lost in the testbench

The testbench wrote START_BAND at the first falling edge of clk_ref after the release of reset, while the
register block was still held by its reset synchroniser, so the write was lost and every
acquire_band case trained from band 0. Only the CONTROL write, two cycles later, took effect. The
testbench now waits three reference cycles after the release and reads START_BAND back before it writes
CONTROL. Trim runs on clk_word at the start band's frequency, so the slower start bands now lock later,
21.17 µs from band 0 against 21.60 µs from band 7 at tt.
