[[figure]]
id = "f.area.met"
what = "area ratio read from a table, met"
target = 1.0
unit = "x"
sense = "at most"
report = "reports/ucx_a.md"
command = "ucfg compare ucx_a sg13g2_buf_1 --report"
read = { rows = ["area um2"], column = "ours", ref = "sg13g2_buf_1 (kit)" }

[[figure]]
id = "f.energy"
what = "the greater of two rows over the greater of the reference's, not met"
target = 0.5
unit = "x"
sense = "at most"
report = "reports/ucx_a.md"
command = "ucfg compare ucx_a sg13g2_buf_1 --report"
read = { rows = ["E rise fJ", "E fall fJ"], column = "ours", ref = "sg13g2_buf_1 (kit)" }

[[figure]]
id = "f.speed"
what = "at least: the greatest number a pattern captures, divided"
target = 2.0
unit = "GHz"
sense = "at least"
report = "reports/ucx_a.md"
command = "ucfg compare ucx_a sg13g2_buf_1 --report"
read = { pattern = 'speed: (\d+) MHz, (\d+) MHz', divide = 1000 }

[[figure]]
id = "f.nowhere"
what = "in a report that does not exist"
target = 1
unit = "min"
sense = "at most"
report = "reports/nowhere.md"
command = "nothing writes it"
read = { pattern = '(\d+) min' }

[[figure]]
id = "f.ci"
what = "the test run's wall time"
target = 1
unit = "min"
sense = "at most"
source = "junit"
command = "make test"
