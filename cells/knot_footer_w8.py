bands = {"footer": ["XN1"]}
