; A command that belongs to the caller
(declare-const a Bool)
(assert a)
(check-sat)
