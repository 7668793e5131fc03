import numpy as np

# LOOP COEFFICIENTS
B1 = 0.5
A1 = 0.5
C1 = 1.0
A2 = 1.0
VREF = 0.6
LEVELS = 7
FORCED = (4, 3)


def thresholds(vref=VREF):
    """The seven flash thresholds on x2, in volts differential."""
    return np.array([(2 * k - 8) / 7 * vref / 2 for k in range(1, LEVELS + 1)])


def feedback(m, vref=VREF):
    return (2 * m - LEVELS) / LEVELS * vref


def decide(x2, vref=VREF, offsets=None):
    levels = thresholds(vref) + (0 if offsets is None else np.asarray(offsets))
    return int(np.sum(x2 > levels))


def convert(u, cycles, **options):
    """Decisions m[0..P+1] of one conversion of the constant or sampled input u."""
    return run(u, cycles, **options)[0]


def run(u, cycles, **options):
    """Decisions m[0..P+1] of one conversion and x2 as the final decision reads it."""
    decisions, _, x2 = trace(u, cycles, **options)
    return decisions, x2


def final_x1(u, cycles, **options):
    """x1 as the final decision of a conversion holds it, what a reset leaves part of."""
    return trace(u, cycles, **options)[1]


def trace(u, cycles, vref=VREF, b1=B1, a1=A1, c1=C1, a2=A2, offset1=0.0, offset2=0.0, comparator_offsets=None, start=(0.0, 0.0)):
    """Decisions m[0..P+1] of one conversion, and x1 and x2 as the final decision reads them.

    cycles is P. offset1 and offset2 are the OTAs' input offsets. The reset leaves each
    integrator's output at its OTA's offset plus start, what it keeps of the previous conversion,
    and every transfer adds the offset times the capacitors on its summing node over the
    integrating capacitor.
    """
    samples = np.broadcast_to(np.asarray(u, dtype=float), (cycles + 1,))
    x1, x2 = offset1 + start[0], offset2 + start[1]
    decisions = []
    for n in range(cycles + 2):
        m = FORCED[n] if n < len(FORCED) else decide(x2, vref, comparator_offsets)
        decisions.append(m)
        if n == cycles + 1:
            break
        v = feedback(m, vref)
        x1, x2 = (x1 + b1 * samples[n] - a1 * v + (b1 + a1) * offset1,
                  x2 + c1 * x1 - a2 * v + (c1 + a2) * offset2)
    return np.array(decisions), x1, x2
