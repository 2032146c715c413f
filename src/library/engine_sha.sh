#!/usr/bin/env bash
# src/library/engine_sha.sh: prints the first 16 hex digits of the SHA-256 over the engine's sources
# (the files `make engine-src` lists, the Makefile's ENGINE_SRC: every file a cell's synthesis
# depends on besides its schematic), each as its path and its own SHA-256, in path order.
set -euo pipefail
cd "$(dirname "$0")/../.."
files=$(make -s --no-print-directory engine-src | tr ' ' '\n' | grep . | sort)
[ -n "$files" ] || { echo "engine_sha: make engine-src listed no file" >&2; exit 1; }
# shellcheck disable=SC2086
sha256sum $files | sha256sum | cut -c1-16
