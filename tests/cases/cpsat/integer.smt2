; A name of a sort other than Bool
(declare-const a Bool)
(declare-const n Int)
(assert a)
