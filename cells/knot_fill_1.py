bands = {}
sites = 1
