# the make target of the fixture targets.toml's source (itemweave/targets.py looks for it)
nothing:
	true
