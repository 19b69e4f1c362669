# Steps test plan cut short.
cell = "garbled"
[[queries]
seconds = 1.0
