bands = {}
sites = 3
ties = ["substrate", "well"]
