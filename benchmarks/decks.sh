#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
whetleak extract
whetleak benchmark --decks "$@"
