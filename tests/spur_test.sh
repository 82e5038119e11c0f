#!/bin/bash
# The test of the fractional spur's measurement (benches/taps/spur.py, the taps bench's spur part):
#  1. the known case: tap 3 alone at 5 ps, n = 7, the loop opened once locked: the model's fb edge
#     times must give the pattern's lines at q f_fb / 8 within 0.5 dB of the hand values (E/4 for
#     q = 1, 2, 3, E/8 for q = 4), and a synthetic tone must read its amplitude (spur.py check);
#  2. a missing tap-error file must fail the spur part, saying so;
#  3. a garbled one (tests/cases/spur_taps_garbled.txt: a value that is not a number) must fail it;
#  4. one that lacks a tap (tests/cases/spur_taps_short.txt) must fail it.
# Each failure must come from reading the file (its message), not from a later step. Exits
# non-zero on any miss; `make test-spur` runs it, and `make check` before signoff.
set -u
cd "$(dirname "$0")/.."
out=build/test/spur
rm -rf "$out"
mkdir -p "$out"
fail=0

if python3 benches/taps/spur.py check "$out/check" > "$out/check.out" 2> "$out/check.err"; then
    grep '^check' "$out/check.out"
else
    echo "spur test: the known case failed (see $out/check.out, $out/check.err)"
    fail=1
fi

refuse() {   # refuse NAME FILE MESSAGE: the model part must exit non-zero with MESSAGE
    local name=$1 file=$2 msg=$3
    if python3 benches/taps/spur.py model "$out/$name" "$file" > "$out/$name.out" 2>&1; then
        echo "spur test: $name: the spur part accepted $file"
        fail=1
    elif grep -q "$msg" "$out/$name.out"; then
        echo "spur test: $name: refused ($(grep -m1 "$msg" "$out/$name.out"))"
    else
        echo "spur test: $name: failed without saying '$msg' (see $out/$name.out)"
        fail=1
    fi
}
refuse missing "$out/no_such_file.txt" "no tap-error file"
refuse garbled tests/cases/spur_taps_garbled.txt "not 'k e_k'"
refuse short tests/cases/spur_taps_short.txt "not 0..7"

if [ $fail = 0 ]; then echo "spur test: passed"; else echo "spur test: FAILED"; fi
exit $fail
