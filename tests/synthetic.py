import numpy as np

VDD = 1.8


def comparator(t, div, rise, fall, delay):
    """Flag with static trips rise and fall and a pure delay; high while the node is low.

    Trips that coincide leave no memory, so the flag is then low at the trip itself.
    """
    state = np.zeros(len(t), bool)
    high = div[0] < fall
    for i, value in enumerate(div):
        if rise == fall:
            high = value < fall
        elif not high and value < fall:
            high = True
        elif high and value > rise:
            high = False
        state[i] = high
    shift = int(round(delay / (t[1] - t[0])))
    state = np.concatenate((np.full(shift, state[0]), state[:len(state) - shift]))
    return np.where(state, VDD, 0.0)
