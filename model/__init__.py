"""Bit-by-bit model of the revolvingphase lane."""
