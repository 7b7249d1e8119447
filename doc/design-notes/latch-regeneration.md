# Latch without regeneration

The first cml_latch had a 10-fin cross-coupled pair running at 14 uA a fin. Its loop gain in hold mode was
about 0.5, because a FinFET at that current density gives a gm/Id of only about 5 per volt, so the latch
never regenerated and the sampler only followed its input.

Both the data pair and the cross pair now run at 3 to 6 uA a fin (32 and 56 fins), where gm/Id is high
enough for a hold-mode loop gain well above one.
