#!/usr/bin/env bash
# The README's test command runs this (via `make test`): every proof and its failing twin.
# FAST=1 runs the quick subset for iteration; CI runs everything.
set -uo pipefail
cd "$(dirname "$0")/.."
exec tclsh tests/run.tcl "$@"
