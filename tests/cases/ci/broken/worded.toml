# Steps test plan, only the queries are read.
cell = "worded"

[[queries]]
sites = 6
threshold = 2
answer = "routing sat"
seconds = "soon"
attempt = 1
file = ""
