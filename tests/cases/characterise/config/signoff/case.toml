# A configuration whose corners come partly from an included file
include = "signoff/case.limits.toml"
name    = "case"

[[corner]]
name = "typ"
lib  = ["lib/case_typ.lib"]
