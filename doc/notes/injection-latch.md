# Injection latch

MINJ's gate was INJ itself. Released 0.3 ns after a re-arm, INJ let go of the sense node in mid pull-down: SENSE stopped at 0.89 V without firing DET, and only Rq lifted it (1.05 V after 10 ns, 1.37 V after 40 ns). The diode sat at about half its excess bias for some 100 ns after a trim search ended. The fault lies in a pull-down that can be cut off half way.

MINJ is now driven by a set-reset latch in sense_quench (MJN1 to MJN4, MJP1 to MJP4, and the driver MJIP, MJIN). It is set while INJ is high on an armed pixel (MR off, that is RCHB high, and DET low) and cleared when DET rises. Once set, it holds through a release of INJ, so an injection that has started always runs on to a detection and one more cycle, after which the pixel stays armed. A release during the hold-off or the recharge finds the latch clear and the set path blocked, so the pixel re-arms and stays armed. With INJ low the latch is never set, and the pixel counts as before.

MINJ no longer fights MR during the recharge, so it is drawn twice as wide as before (1.68 um) to shorten the re-trigger. At tt the latch sets 0.1 ns after the re-arm (RCHB rising through half the supply), SENSE falls through half the supply 0.34 ns after it and DET rises 0.49 ns after it. A first version set the latch from PHASEB, which rises 0.07 to 0.11 ns after RCHB, and drove a MINJ of 0.84 um, so DET came 0.97 ns after the re-arm and the free-run period grew by 0.5 ns.

While INJ is low, the latch is a cross-coupled pair whose clear side has the extra pull-up MJP1 and a stacked pull-down, and the driver's NMOS is as wide as its PMOS. It powers up clear at every corner of the start-up bench. A release inside the latch's own set time (about 0.1 ns after the re-arm) can leave a short partial pull-down, which Rq recovers from without a detection.

The hazards bench releases INJ at seven phases of a free-running cycle (at the re-arm, 0.1 and 0.3 ns after it, mid pull-down, just before detection, mid hold-off and mid recharge). In each case the pixel must be armed (SENSE above 90% of VDD, OUT low) within the dead time plus 5 ns of the release, give at most one more pulse, and then count one photon exactly once.
