.param good = 1
.param bad = {good + (2 * 3}
