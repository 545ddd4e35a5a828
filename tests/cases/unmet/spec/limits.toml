[drc]
errors = 0
