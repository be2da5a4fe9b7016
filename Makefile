.PHONY: check
check:
	cat signoff/pending
	signoff run signoff/xo32k.toml
