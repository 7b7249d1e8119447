# CTLE peaking short of 12 dB

With 160-fin input pairs the two CTLE stages gave only 10 dB of peaking at 8 GHz, and the eye through the
14 dB channel stayed small. The pair's transconductance limited how much degeneration could be used
before the DC gain fell too far.

The pairs went to 320 fins a side with more degeneration, which gives 13 dB at tt with peak code 2. Larger
peak switches (64 and 96 fins) gave more peaking but a worse eye, because their capacitance loads the
source nodes, so the 16 and 24 fin switches were kept.
