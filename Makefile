CARGO ?= cargo
OTIS = target/release/otis

.PHONY: all build run test flow own signoff check clean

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

own: flow
	$(OTIS) check

signoff: flow
	signoff run signoff/otis.toml

check: test flow own signoff

clean:
	rm -rf build
