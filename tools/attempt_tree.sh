#!/usr/bin/env bash
# Copy the tracked project into build/attempts/NAME and apply a sed script to its core, for the
# phase-noise attempts recorded in doc/phase_noise_attempts.md.
set -euo pipefail
name=$1
script=$2
root=$(cd "$(dirname "$0")/.." && pwd)
tree=$root/build/attempts/$name
rm -rf "$tree"
mkdir -p "$tree"
git -C "$root" ls-files | (cd "$root" && xargs cp --parents -t "$tree")
cp -r "$root/build/seq" "$tree/build_seq" && mkdir -p "$tree/build" && mv "$tree/build_seq" "$tree/build/seq"
sed -i -f "$script" "$tree/cells/lirano_core.spice"
echo "$tree"
