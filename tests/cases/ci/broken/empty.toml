# Steps test plan without queries.
cell = "empty"
sites = 6
