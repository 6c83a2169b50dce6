CARGO ?= cargo
OTIS = target/release/otis

.PHONY: all build run test tables flow repeat own signoff check release bench clean

all: run

build:
	$(CARGO) build --release

run: build
	$(OTIS) run

test:
	$(CARGO) test --release

# CI sample flow: the libraries of otis.toml, written afresh
flow: build
	$(OTIS) run

# The written libraries must not depend on the thread count
repeat: flow
	rm -rf build/repeat && mkdir -p build/repeat && cp -r build/lib build/repeat/first
	$(OTIS) run --jobs 1
	diff -r build/repeat/first build/lib

own: flow
	$(OTIS) check

signoff: flow
	signoff run signoff/otis.toml

check: test flow repeat own signoff

# CPU of OTIS against direct ngspice runs of the states of otis.toml, from empty caches under
# build/bench/, on the two worker threads of the CI machine. A measurement, not a test.
bench: build
	$(OTIS) bench --jobs 2

# Every table of the run's flavours on the three cards at the six table temperatures
tables: build
	$(OTIS) tables

release: tables check

clean:
	rm -rf build
