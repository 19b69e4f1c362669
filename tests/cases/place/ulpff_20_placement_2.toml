# Placement 2 of ulpff_neg_1 at 20 sites and T = 5, as the search found it
# on seven Metal1 rows at a 0.405 um pitch, where CP-SAT proved the routing
# queries of the first two placements infeasible. Each device gives its gate
# column, and a flipped device has its drain left of its gate.
sites = 20
threshold = 5
breaks = [3, 6, 8, 11, 14, 15]

devices = [
    { name = "MP1.1", gate = 2, flipped = true },
    { name = "MP1.2", gate = 3, flipped = false },
    { name = "MP9", gate = 5, flipped = true },
    { name = "MP10", gate = 4, flipped = true },
    { name = "MP2.1", gate = 1, flipped = true },
    { name = "MP2.2", gate = 0, flipped = false },
    { name = "MN2", gate = 1, flipped = false },
    { name = "MN1", gate = 2, flipped = true },
    { name = "MN9", gate = 5, flipped = true },
    { name = "MN10", gate = 4, flipped = false },
    { name = "MP3", gate = 10, flipped = true },
    { name = "MP5", gate = 9, flipped = true },
    { name = "MN3", gate = 10, flipped = true },
    { name = "MN5", gate = 9, flipped = false },
    { name = "MP4", gate = 13, flipped = true },
    { name = "MN4", gate = 13, flipped = false },
    { name = "MP6", gate = 15, flipped = true },
    { name = "MP8", gate = 12, flipped = true },
    { name = "MN6", gate = 14, flipped = false },
    { name = "MN8", gate = 12, flipped = true },
    { name = "MP11", gate = 7, flipped = true },
    { name = "MN11", gate = 7, flipped = true },
    { name = "MP7", gate = 16, flipped = false },
    { name = "MN7", gate = 16, flipped = true },
]
