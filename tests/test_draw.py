from hullguard.layout.draw import _runs


def test_metal2_runs_merge_along_a_column():
    metal2 = {((3, 1), (3, 2)): "n2", ((3, 2), (3, 3)): "n2", ((5, 0), (5, 1)): "n3"}
    assert _runs(metal2) == [[3, 1, 3], [5, 0, 1]]


def test_metal2_runs_keep_gaps_apart():
    metal2 = {((3, 4), (3, 5)): "a", ((3, 1), (3, 2)): "b"}
    assert _runs(metal2) == [[3, 1, 2], [3, 4, 5]]
