# stand-in build for tests/built.test

fresh.txt: source.txt
	cp source.txt fresh.txt

stale.txt: source.txt
	cp source.txt stale.txt
