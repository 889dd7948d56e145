from whetleak import sweep


class Recorder:
    """A pool stand-in that runs its map in the calling process and keeps the order."""

    def __init__(self):
        self.handed = []

    def map(self, function, tasks):
        self.handed = list(tasks)
        return [function(task) for task in self.handed]


def test_longest_first_in_both_orders():
    for tasks in ([1, 5, 3], [5, 3, 1], [3, 1, 5]):
        pool = Recorder()
        done = sweep.longest_first(pool, lambda value: value * 10, tasks, lambda value: value)
        assert pool.handed == [5, 3, 1]
        assert done == [value * 10 for value in tasks]


def test_equal_costs_keep_their_order():
    pool = Recorder()
    tasks = [("a", 2), ("b", 2), ("c", 7)]
    done = sweep.longest_first(pool, lambda task: task[0], tasks, lambda task: task[1])
    assert pool.handed == [("c", 7), ("a", 2), ("b", 2)]
    assert done == ["a", "b", "c"]


def test_one_pool_runs_tasks_of_several_kinds():
    assert sweep.call((abs, -3)) == 3
    assert sweep.call((len, "four")) == 4
