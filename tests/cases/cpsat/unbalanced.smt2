; A command that never closes
(declare-const a Bool)
(declare-const b Bool)
(assert (or a b)
