# No operating point in free-run

With INJ high from time zero the pixel oscillates, so it has no stable operating point. ngspice's gmin and source stepping both failed and the fallback transient operating point took about 170 s for each of the 32 codes of a trim sweep, against 7 s for the transient itself. The fixture now raises INJ at 2 ns, so the operating point is the armed pixel, which converges at once.
