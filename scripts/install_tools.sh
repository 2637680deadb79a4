#!/usr/bin/env bash
# ngspice, make and python3-venv from apt where they are missing; signoff must be installed already
set -euo pipefail

need_apt=""
for tool in ngspice make python3; do
  command -v "$tool" >/dev/null || need_apt=yes
done
python3 -m venv --help >/dev/null 2>&1 || need_apt=yes
if [ -n "$need_apt" ]; then
  sudo=""
  [ "$(id -u)" -eq 0 ] || sudo=sudo
  $sudo apt-get update -qq
  $sudo apt-get install -y -qq make python3 python3-venv ngspice
fi

for tool in ngspice signoff make python3; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool"; exit 1; }
done
