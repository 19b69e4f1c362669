# Steps test plan, only the queries are read.
cell = "stale"

[[queries]]
sites = 6
threshold = 2
answer = "routing sat"
seconds = 100.0
attempt = 1
file = ""
