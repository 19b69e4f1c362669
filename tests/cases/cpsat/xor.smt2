; An operator outside the shim's Boolean set
(declare-const a Bool)
(declare-const b Bool)
(assert (xor a b))
