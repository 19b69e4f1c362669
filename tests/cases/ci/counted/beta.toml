# Steps test plan, only the queries are read.
cell = "beta"

[[queries]]
sites = 6
threshold = 2
answer = "routing sat"
seconds = 4.0
attempt = 1
file = ""
