"""Lock time from the per-word record of a closed-loop run."""

import math

REQUIRED_WORDS = 1000


def lock_time_us(samples, limit_us, required_words=REQUIRED_WORDS):
    """Return (lock_time_us, locked).

    samples holds one (time_us, locked, errors) entry a received word, with time counted from the
    release of reset. A lock counts from the word where locked rises, and only when locked then
    stays high with no error for required_words words, that word included. When no lock counts
    before limit_us the result is (limit_us, False).
    """
    if not isinstance(limit_us, (int, float)) or not math.isfinite(limit_us) or limit_us <= 0:
        raise ValueError(f"limit {limit_us!r} is not a positive number of microseconds")
    if not isinstance(required_words, int) or required_words < 1:
        raise ValueError(f"required word count {required_words!r} is not a positive integer")

    records = list(samples)
    if not records:
        raise ValueError("no words recorded")
    previous_time = -math.inf
    for index, record in enumerate(records):
        if len(record) != 3:
            raise ValueError(f"word {index}: {record!r} is not (time_us, locked, errors)")
        time, locked, errors = record
        if isinstance(time, bool) or not isinstance(time, (int, float)) or not math.isfinite(time):
            raise ValueError(f"word {index}: time {time!r} is not a finite number")
        if time <= previous_time:
            raise ValueError(f"word {index}: time {time} does not increase")
        if locked not in (0, 1) or isinstance(locked, float):
            raise ValueError(f"word {index}: locked {locked!r} is neither 0 nor 1")
        if isinstance(errors, bool) or not isinstance(errors, int) or errors < 0:
            raise ValueError(f"word {index}: error count {errors!r} is not a count")
        previous_time = time

    run_start = None
    for index, (time, locked, errors) in enumerate(records):
        if not locked or errors:
            run_start = None
            continue
        if run_start is None:
            if index > 0 and records[index - 1][1]:
                continue   # still locked after an error, which does not start a new lock
            run_start = index
        if index - run_start + 1 >= required_words:
            start_time = records[run_start][0]
            if start_time > limit_us:
                break
            return start_time, True
    return float(limit_us), False
