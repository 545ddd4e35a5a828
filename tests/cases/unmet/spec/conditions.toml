[[release]]
id = "r.pass"
what = "proven by a test that passes"
tests = ["tests/test_x.py::test_pass"]

[[release]]
id = "r.fail"
what = "proven by a test of which one parametrization fails"
tests = ["tests/test_x.py::test_param"]

[[release]]
id = "r.missing"
what = "names a test that is not in the results"
tests = ["tests/test_x.py::test_never_ran"]

[[release]]
id = "r.none"
what = "has no test"
tests = []
pending = "not built: the reason"

[[release]]
id = "r.file"
what = "proven by every test of a file"
tests = ["tests/test_y.py"]

[[house]]
id = "h.figure-met"
what = "met through a figure that is met"
figure = "f.area.met"

[[house]]
id = "h.figure-unmet"
what = "unmet through a figure that is not"
figure = "f.energy"
