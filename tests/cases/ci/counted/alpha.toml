# Steps test plan, only the queries are read.
cell = "alpha"

[[queries]]
sites = 6
threshold = 2
answer = "routing sat"
seconds = 1.5
attempt = 1
file = ""

[[queries]]
sites = 6
threshold = 2
answer = "routing sat"
seconds = 2.0
attempt = 1
file = ""

[[queries]]
sites = 6
threshold = 2
answer = "routing sat"
seconds = 0.2
attempt = 1
file = ""
