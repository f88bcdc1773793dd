# ==============================================================================
# pump_ctrl_model.py    Reference model and vectors of the pump control logic
# ==============================================================================
"""Behavioural model of pump_ctrl, and the vectors of its self-checking bench.

Time runs in slots of half a clock period. Slot k starts with clock edge k,
which is rising for even k. The bench applies en[k] and run[k] in the middle
of slot k and reads pgood near its end. Edge k + 1 samples run[k], which
decides whether the transfer of that edge runs (1) or is skipped (0).

The model keeps the decisions since the latest enable as a plain list and
judges pgood from it, with no counter. The edges that count begin with the
falling edge after the second rising edge that sees en high. At each rising
edge after that, pgood is set if both decisions of the edge pair leave the
pump good. The pump is good after a decision once a skip has been seen and
fewer than 64 transfers have run since the latest skip. en low clears
pgood at once.
"""

import random

LIMIT = 64


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def good(decisions):
    """True if the decisions so far leave the pump good."""
    if 0 not in decisions:
        return False
    last_skip = len(decisions) - 1 - decisions[::-1].index(0)
    return len(decisions) - 1 - last_skip < LIMIT


def expected_pgood(enable, run):
    """pgood at the end of each slot, for en and run given per slot."""
    if len(enable) != len(run):
        raise ValueError("en and run differ in length")

    expected = []
    decisions = []
    rising_edges = 0
    pgood = 0
    for slot in range(len(enable)):
        # Edge at the start of the slot
        if slot > 0 and enable[slot - 1]:
            rising = slot % 2 == 0
            if rising_edges >= 2:
                decisions.append(run[slot - 1])
                if rising:
                    pgood = int(good(decisions[:-1]) and good(decisions))
            if rising:
                rising_edges += 1

        # en in the middle of the slot
        if not enable[slot]:
            decisions = []
            rising_edges = 0
            pgood = 0

        expected.append(pgood)
    return expected


# ------------------------------------------------------------------------------
# Directed sequences
# ------------------------------------------------------------------------------

def start(idle=4, settle=8):
    """en low for a while, then high with every transfer running."""
    return [(0, 1)] * idle + [(1, 1)] * settle


def running_lengths(lengths=(62, 63, 64, 65, 66)):
    """Skips separated by exact numbers of running transfers, in both slot parities."""
    steps = start()
    for parity in (0, 1):
        steps += [(1, 0)] + [(1, 1)] * (3 + parity)
        for length in lengths:
            steps += [(1, 0)] + [(1, 1)] * length
        steps += [(1, 0), (1, 0), (1, 1), (1, 0)]
    return steps


def skip_bursts():
    """Single and paired skips, and a long stretch of skips."""
    steps = start()
    for gap in (1, 2, 3, 5, 8, 13):
        steps += ([(1, 0)] + [(1, 1)] * gap) * 4
    steps += [(1, 0)] * 20 + [(1, 1)] * 70 + [(1, 0)] + [(1, 1)] * 10
    return steps


def scenario():
    """A whole run: start-up, regulation, overload and recovery."""
    return ([(1, 1)] * 6 + [(1, 0)] + [(1, 1)] * 10 + [(1, 0), (1, 1)] * 3
            + [(1, 1)] * 66 + [(1, 0)] + [(1, 1)] * 4)


def enable_drops():
    """en falls at every slot of the scenario, for one to three slots."""
    steps = start(settle=0)
    body = scenario()
    for drop in range(len(body)):
        width = 1 + drop % 3
        steps += body[:drop] + [(0, drop % 2)] * width + [(1, 1)] * 3
        steps += [(0, 1)] * 2
    return steps


def enable_at_every_phase():
    """en rises and falls at each slot parity, with a skip at each offset."""
    steps = start(settle=0)
    for offset in range(8):
        for parity in (0, 1):
            steps += [(0, 1)] * (2 + parity)
            steps += [(1, 1)] * offset + [(1, 0)] + [(1, 1)] * 6
    steps += [(0, 1)] * 2
    return steps


# ------------------------------------------------------------------------------
# Random sequences
# ------------------------------------------------------------------------------

def random_steps(count, seed):
    """Blocks of random run with a varying skip rate, and rare enable drops."""
    generator = random.Random(seed)
    steps = start()
    while len(steps) < count:
        skip_rate = generator.choice((0.5, 0.2, 0.05, 0.02, 0.01, 0.005, 0.0))
        for _ in range(generator.randint(20, 300)):
            enable = 0 if generator.random() < 0.004 else 1
            skip = generator.random() < skip_rate
            steps.append((enable, 0 if skip else 1))
    return steps[:count]


def vectors(random_count=20000, seed=1):
    """Every directed sequence, then the random one, as (en, run, pgood) rows."""
    steps = (running_lengths() + skip_bursts() + enable_drops()
             + enable_at_every_phase() + random_steps(random_count, seed))
    enable = [step[0] for step in steps]
    run = [step[1] for step in steps]
    return list(zip(enable, run, expected_pgood(enable, run)))


def write_vectors(path, rows):
    with open(path, "w") as handle:
        for enable, run, pgood in rows:
            handle.write(f"{enable} {run} {pgood}\n")
