# placement data (only its presence matters to the unmet list)
