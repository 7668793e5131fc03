"""WAVSTEP reference code: the loop, its matched filter and the bench measurements."""
