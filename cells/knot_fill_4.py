bands = {}
sites = 4
