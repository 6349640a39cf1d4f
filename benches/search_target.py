TARGET_NS = 20.0
CLOCK_NS = 20.0

# free-run period less single-photon dead time at the untrimmed code, a constant of
# the design derived at tt on the extracted core by `make target`; a tester sees only
# the free-running loop, so the search target carries it
FREE_RUN_OFFSET_NS = 0.10


def target_ticks(loop_cycles):
    """Clock ticks over loop_cycles free-run periods of a pixel with the target dead time."""
    return round(loop_cycles * (TARGET_NS + FREE_RUN_OFFSET_NS) / CLOCK_NS)
