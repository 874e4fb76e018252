"""Bench-side PRBS7 check of the received words, independent of the logic's own checker."""


class Prbs7Monitor:
    """Counts received bits that disagree with b[n] = b[n-7] xor b[n-6] of the received stream.

    The first seven bits of a run have no history and are not judged. One wrong bit on the line
    shows as three disagreements, at itself and where it is used six and seven bits later.
    """

    def __init__(self):
        self.history = []

    def errors(self, word, width=16):
        if not isinstance(word, int) or isinstance(word, bool) or word < 0 or word >> width:
            raise ValueError(f"word {word!r} is not a {width}-bit value")
        count = 0
        for index in range(width):
            bit = (word >> index) & 1
            if len(self.history) == 7 and bit != (self.history[0] ^ self.history[1]):
                count += 1
            self.history.append(bit)
            if len(self.history) > 7:
                del self.history[0]
        return count
