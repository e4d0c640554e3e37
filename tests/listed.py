# Listed misses of the test cases

import warnings


class ListedMiss(UserWarning):
    pass


def record(case, held, detail, misses):
    """Fail a case that does not hold, unless it is a listed miss; a listed miss that holds must come off the list."""
    if case in misses:
        assert not held, f"{case} now holds ({detail}), so it must come off MISSES"
        print(f"listed miss {case}: {detail}")
        warnings.warn(ListedMiss(f"{case}: {detail}"))
        return
    assert held, f"{case}: {detail}"
