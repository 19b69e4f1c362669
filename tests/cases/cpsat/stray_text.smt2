; A word between two commands
(declare-const a Bool)
assert a
(assert a)
