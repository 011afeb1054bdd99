# ============================================================================
# clock.py  Bench clock with one stretched cycle a phase
# ============================================================================
CYCLE = 20e-6
STRETCH = 2e-6
EDGE = 5e-9
PERIOD_CYCLES = 100
PHASE1_STRETCH_CYCLE = 6     # inside cycles 2-11
PHASE2_STRETCH_CYCLE = 18    # inside cycles 15-24


def stretched_cycles(skew, periods):
    """Cycle numbers, counted from the first edge, that last 22 us.

    Period 1 leads cathodic and the lead alternates, so skew +1 stretches the
    first phase of odd periods and the second phase of even ones."""
    cycles = []
    for period in range(periods):
        cathodic_first = period % 2 == 0
        if skew == 0:
            continue
        in_first = (skew > 0) == cathodic_first
        cycles.append(period * PERIOD_CYCLES + (PHASE1_STRETCH_CYCLE if in_first else PHASE2_STRETCH_CYCLE))
    return set(cycles)


def rising_edges(first_edge, cycles, skew, periods):
    """Times of the rising edges that start each cycle, and of the one after the last."""
    stretched = stretched_cycles(skew, periods)
    edges, time = [], first_edge
    for cycle in range(cycles + 1):
        edges.append(time)
        time += CYCLE + (STRETCH if cycle in stretched else 0.0)
    return edges


def events(edges):
    """Clock events as (time, level) pairs: high for the first half of each cycle.

    Each change sits in the middle of the 5 ns edge that an analog clock
    would have, so the sequencer sees it where a threshold at half the
    supply would."""
    changes = [(0.0, 0)]
    for start, stop in zip(edges, edges[1:]):
        fall = start + (stop - start) / 2
        changes += [(start + EDGE / 2, 1), (fall + EDGE / 2, 0)]
    return changes


def event_file(edges):
    """The events as a d_source stimulus: one time and one state a line."""
    return "".join(f"{time:.12e} {level}s\n" for time, level in events(edges))
