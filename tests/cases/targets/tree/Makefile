here:
	true
