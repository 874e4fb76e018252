"""Bench-side PRBS checks of the received words, independent of the logic's own checker."""


class PrbsMonitor:
    """Counts received bits that disagree with b[n] = b[n-length] xor b[n-tap] of the received stream.

    The first `length` bits of a run have no history and are not judged. One wrong bit on the
    line shows as three disagreements, at itself and where it is used tap and length bits later.
    """

    def __init__(self, length, tap):
        if not 0 < tap < length:
            raise ValueError(f"tap {tap} does not lie under the length {length}")
        self.length = length
        self.tap = tap
        self.history = []

    def errors(self, word, width=16):
        if not isinstance(word, int) or isinstance(word, bool) or word < 0 or word >> width:
            raise ValueError(f"word {word!r} is not a {width}-bit value")
        count = 0
        for index in range(width):
            bit = (word >> index) & 1
            if len(self.history) == self.length:
                predicted = self.history[0] ^ self.history[self.length - self.tap]
                if bit != predicted:
                    count += 1
            self.history.append(bit)
            if len(self.history) > self.length:
                del self.history[0]
        return count


class Prbs7Monitor(PrbsMonitor):
    """b[n] = b[n-7] xor b[n-6]."""

    def __init__(self):
        super().__init__(7, 6)


class Prbs31Monitor(PrbsMonitor):
    """b[n] = b[n-31] xor b[n-28]."""

    def __init__(self):
        super().__init__(31, 28)
