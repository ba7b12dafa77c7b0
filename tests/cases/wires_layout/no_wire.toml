# every wire taken out
wire = []
