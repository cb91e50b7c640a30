#!/usr/bin/env bash
# Installs the tools that fiemo's build, tests and sign-off run, through apt-get where Debian packages them.
set -euo pipefail

missing=()
for entry in ngspice:ngspice magic:magic netgen:netgen-lvs klayout:klayout; do
    command -v "${entry%%:*}" >/dev/null || missing+=("${entry##*:}")
done
if ((${#missing[@]})); then
    if ! command -v apt-get >/dev/null || [ "$(id -u)" != 0 ]; then
        echo "setup: ${missing[*]} missing, and apt-get cannot be run here to install them" >&2
        exit 1
    fi
    apt-get update -qq
    if ! apt-get install -y -qq "${missing[@]}"; then
        echo "setup: apt-get could not install ${missing[*]}; Debian does not package every EDA tool fiemo needs" >&2
        exit 1
    fi
fi

if ! command -v signoff >/dev/null; then
    echo "setup: the signoff command is not on PATH. It is the project's sign-off tool and no Debian package carries it" >&2
    exit 1
fi
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/sky130A" ]; then
    echo "setup: PDK_ROOT must name the folder that holds the sky130A process kit" >&2
    exit 1
fi
