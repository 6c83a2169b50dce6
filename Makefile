CARGO ?= cargo
OTIS = target/release/otis

# Worker threads of otis and of the test harness; empty takes RAYON_NUM_THREADS, else every core
JOBS ?=
JOBS_FLAG = $(if $(JOBS),--jobs $(JOBS))
TEST_FLAGS = $(if $(JOBS),-j $(JOBS) -- --test-threads $(JOBS))

.PHONY: all build run test tables flow repeat own signoff check release bench report report-figures clean

all: run

build:
	$(CARGO) build --release

run: build
	$(OTIS) run $(JOBS_FLAG)

test:
	$(CARGO) test --release $(TEST_FLAGS)

# CI sample flow: the libraries of otis.toml, written afresh
flow: build
	$(OTIS) run $(JOBS_FLAG)

# The written libraries must not depend on the thread count
repeat: flow
	rm -rf build/repeat && mkdir -p build/repeat && cp -r build/lib build/repeat/first
	$(OTIS) run --jobs 1
	diff -r build/repeat/first build/lib

own: flow
	$(OTIS) check $(JOBS_FLAG)

signoff: flow
	signoff run signoff/otis.toml

check: test flow repeat own signoff

# CPU of OTIS against direct ngspice runs of the states of otis.toml, from empty caches under
# build/bench/, on the two worker threads of the CI machine. A measurement, not a test.
bench: build
	$(OTIS) bench --jobs 2

# The leakage study, reports/leakage_study.md, from the results of a fresh run
report: flow
	$(OTIS) report $(JOBS_FLAG)

# The unit tests of the report's figures, compiled without the rest of the crate so that the
# planted max/min fault is checked in seconds
report-figures:
	mkdir -p target
	rustc --edition 2021 --test -A dead_code src/report/figures.rs -o target/report_figures
	target/report_figures

# Every table of the run's flavours on the three cards at the six table temperatures
tables: build
	$(OTIS) tables $(JOBS_FLAG)

release: tables check

clean:
	rm -rf build
