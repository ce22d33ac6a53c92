#!/usr/bin/env bash
# Writes the GDS2 text cases of tests/test_licon15.py: bash tests/cases/licon15_cases.sh
# Each holds a poly bar 0..1 um by 0..0.5 um with one poly contact at 0.2..0.37 by 0.165..0.335 um,
# and a diffusion contact beside it that npc does not cover and that the rule does not concern.
set -euo pipefail
cd "$(dirname "$0")"

box() { # layer datatype x1 y1 x2 y2, in nm
  printf 'BOUNDARY \nLAYER %s \nDATATYPE %s \nXY %s: %s\n%s: %s\n%s: %s\n%s: %s\n%s: %s\nENDEL \n' \
    "$1" "$2" "$3" "$4" "$3" "$6" "$5" "$6" "$5" "$4" "$3" "$4"
}
start() { printf 'HEADER 600 \nBGNLIB 1/1/2026 0:0:0 1/1/2026 0:0:0 \nLIBNAME LIB\nUNITS 0.001 1e-09 \n\n'; cell "$1"; }
cell() { printf 'BGNSTR 1/1/2026 0:0:0 1/1/2026 0:0:0 \nSTRNAME %s\n\n' "$1"; }
end() { printf 'ENDSTR \n'; }
common() { box 66 20 0 0 1000 500; box 66 44 200 165 370 335; box 65 20 1500 0 2000 500; box 66 44 1665 165 1835 335; }

# npc 0.1 um round the poly contact: passes
{ start exact; common; box 95 20 100 65 470 435; end; echo 'ENDLIB '; } > licon15_exact.gds.txt
# npc 0.05 um past the contact's right edge: one short enclosure at (0.395, 0.25)
{ start short; common; box 95 20 100 65 420 435; end; echo 'ENDLIB '; } > licon15_short.gds.txt
# no npc: the contact at (0.285, 0.25) is uncovered
{ start uncovered; common; end; echo 'ENDLIB '; } > licon15_uncovered.gds.txt
# npc and poly but no contact: nothing to check, which fails
{ start nocontact; box 66 20 0 0 1000 500; box 95 20 100 65 470 435; end; echo 'ENDLIB '; } > licon15_no_contact.gds.txt
# two top cells
{ start first; common; box 95 20 100 65 470 435; end; cell second; common; box 95 20 100 65 470 435; end; echo 'ENDLIB '; } > licon15_two_tops.gds.txt
# the first 200 bytes of the passing case
head -c 200 licon15_exact.gds.txt > licon15_garbled.gds.txt
