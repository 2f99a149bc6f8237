"""Step bench's side-by-side runs"""

from zammux import step_bench
from zammux.waves import MeasureError


def test_both_tasks_run_and_each_error_is_kept():
    done = []

    def failing():
        raise MeasureError("ring.sp failed")

    errors = step_bench.in_parallel(lambda: done.append("step"), failing)
    assert done == ["step"]
    assert errors[0] is None
    assert isinstance(errors[1], MeasureError)


def test_an_unexpected_error_is_kept():
    errors = step_bench.in_parallel(lambda: {}["params"])
    assert isinstance(errors[0], KeyError)
