#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# setup.sh  Distribution packages of the Skova-Shaper project
# ------------------------------------------------------------------------------
# ngspice 45 with the kit's OSDI models, Magic, Netgen, KLayout, Icarus
# Verilog 13, the IHP kit and the sign-off command come with the machine, as
# no registry serves them.
set -euo pipefail

packages="tcl tcllib make diffutils patch gnuplot-nox time"
if ! dpkg -s $packages > /dev/null 2>&1; then
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends $packages
fi

export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
missing=0
for tool in ngspice magic netgen klayout iverilog vvp yosys openroad signoff tclsh make gnuplot; do
    command -v "$tool" > /dev/null || { echo "setup: $tool is not installed"; missing=1; }
done
test -d "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice" || { echo "setup: no IHP SG13G2 kit in $PDK_ROOT"; missing=1; }
test -d "${FLOW_HOME:-}/platforms/ihp-sg13g2" || { echo "setup: no stock OpenROAD flow with the ihp-sg13g2 platform in FLOW_HOME"; missing=1; }
exit $missing
