#!/usr/bin/env bash
# test_lines: benches/lane/lines.sh against the lane bench's former code_lines() (the line convention of
# commit a962e71's benches/lane/run.sh, copied below unchanged): for every code 0..63 the 64 line resistors
# must be the same set; word_code must give the code back; read_word must take a word with 0x, upper case
# and comment lines, and refuse a short word, a long one and a missing file; word_code must refuse a word
# that is no code's; codes_word / word_codes (four codes of one's own, the eye-width scan's) must agree with
# code_word, with code_lines() rotator by rotator, read the codes back in rotator order, and refuse a rotator
# that is no code's; ctle_lines must give each setting's thermometer (setting 1 and setting 2 by hand, every
# setting's count of high lines) and refuse a setting outside 0..3 or not a number; channel_lines must name
# each channel's model file and subcircuit and refuse another name. Prints one line a case and closes with "N passed, N failed"; exits non-zero on a failure.
set -uo pipefail
cd "$(dirname "$0")"
. ./lines.sh

code_lines() {   # $1 rotator index, $2 code (the former bench's function, unchanged)
  local r=$1 c=$(( ($2 + 8 * $1) % 64 )) k m a b w i
  k=$(( c / 8 )); m=$(( c % 8 ))
  if (( k % 2 == 0 )); then a=$(( k / 2 )); b=$(( k / 2 )); w=$m
  else a=$(( ((k + 1) / 2) % 4 )); b=$(( (k - 1) / 2 )); w=$(( 8 - m )); fi
  for i in 0 1 2 3; do
    echo "Rr${r}sa$i r${r}sa$i $( ((i == a)) && echo vddl || echo vss ) 1k"
    echo "Rr${r}sb$i r${r}sb$i $( ((i == b)) && echo vddl || echo vss ) 1k"
  done
  for i in 0 1 2 3 4 5 6 7; do
    echo "Rr${r}t$i r${r}t$i $( ((i < w)) && echo vddl || echo vss ) 1k"
  done
}

pass=0; fail=0
miss() { echo "FAIL test_lines: $*"; fail=$(( fail + 1 )); }
ok() { echo "ok   test_lines: $*"; pass=$(( pass + 1 )); }
check() { local name=$1; shift; if "$@"; then ok "$name"; else miss "$name"; fi; }
word_code 0000000000000000 > /dev/null || true   # fills lines.sh's table of words in this shell
bad_lines=0; bad_back=0
for c in $(seq 0 63); do
  want=$(for r in 0 1 2 3; do code_lines "$r" "$c"; done | sort)
  w=$(code_word "$c")
  got=$(word_lines "$w" | sort)
  [ "$want" = "$got" ] || { echo "  code $c: word $w gives other lines"; bad_lines=$(( bad_lines + 1 )); }
  [ "$(word_code "$w")" = "$c" ] || { echo "  code $c: word_code $w is not $c"; bad_back=$(( bad_back + 1 )); }
done
check "codes 0..63: the word's 64 lines are code_lines()'s" test "$bad_lines" -eq 0
check "codes 0..63: word_code gives the code back" test "$bad_back" -eq 0
# code 8 by hand: rotator 0 at code 8 (octant 1, m 0): A phase 2 (sa1), B phase 1 (sb0), weight 8 (t0..t7)
w8=$(code_word 8)
check "code 8: rotator 0's 16 bits are ff12 (t0..t7, sb0, sa1)" test "${w8:12:4}" = "ff12"
tmp=$(mktemp -d); trap 'rm -rf "$tmp"' EXIT
printf '# rot_o of a lock run\n0X%s\n' "$(echo "$w8" | tr a-f A-F)" > "$tmp/ok"
check "read_word takes 0X, upper case and a comment line" test "$(read_word "$tmp/ok" 2>/dev/null)" = "$w8"
echo "0x${w8:1}" > "$tmp/short"; echo "0x${w8}0" > "$tmp/long"
check "read_word refuses a 15-digit word" bash -c '. ./lines.sh; ! read_word "$1" >/dev/null 2>&1' _ "$tmp/short"
check "read_word refuses a 17-digit word" bash -c '. ./lines.sh; ! read_word "$1" >/dev/null 2>&1' _ "$tmp/long"
check "read_word refuses a missing file" bash -c '. ./lines.sh; ! read_word "$1" >/dev/null 2>&1' _ "$tmp/none"
check "word_code refuses the all-zero word" bash -c '. ./lines.sh; ! word_code 0000000000000000 >/dev/null' _
check "word_code refuses rotator 0 with A and B both on their index 0 (ff11)" \
  bash -c '. ./lines.sh; ! word_code "$1" >/dev/null' _ "${w8:0:12}ff11"
# codes_word / word_codes (the eye-width scan's words: four codes of one's own)
bad_same=0
for c in $(seq 0 63); do
  [ "$(codes_word "$c" $(( c + 8 )) $(( c + 16 )) $(( c + 24 )))" = "$(code_word "$c")" ] || bad_same=$(( bad_same + 1 ))
done
check "codes_word c, c+8, c+16, c+24 is code_word c for every code" test "$bad_same" -eq 0
# rotator r's lines by code_lines() for four unequal codes (code_lines r x gives rotator r at x + 8 r)
w4=$(codes_word 60 1 12 17)
want4=$(code_lines 0 60; code_lines 1 57; code_lines 2 60; code_lines 3 57)
check "codes_word 60 1 12 17: each rotator's lines are code_lines()'s of its own code" \
  test "$(word_lines "$w4" | sort)" = "$(sort <<< "$want4")"
check "word_codes reads 60 1 12 17 back in rotator order" test "$(word_codes "$w4")" = "60 1 12 17"
check "word_codes reads 17 12 1 60 back (the other order)" test "$(word_codes "$(codes_word 17 12 1 60)")" = "17 12 1 60"
check "codes_word takes codes modulo 64 (-4 65 76 81 = 60 1 12 17)" test "$(codes_word -4 65 76 81)" = "$w4"
check "word_code refuses a word of four unequal codes" bash -c '. ./lines.sh; ! word_code "$1" >/dev/null' _ "$w4"
check "word_codes refuses rotator 2 with A and B both on their index 0 (ff11)" \
  bash -c '. ./lines.sh; ! word_codes "$1" >/dev/null' _ "${w4:0:4}ff11${w4:8:8}"
# the CTLE's peaking lines: a thermometer, pk1..pk_s high (ctle_o[0] = pk1)
check "ctle_lines 1: pk1 high, pk2 and pk3 low" test "$(ctle_lines 1 | tr '\n' ';')" = "Rpk1 pk1 vddl 1k;Rpk2 pk2 vss 1k;Rpk3 pk3 vss 1k;"
check "ctle_lines 2: pk1 and pk2 high, pk3 low" test "$(ctle_lines 2 | tr '\n' ';')" = "Rpk1 pk1 vddl 1k;Rpk2 pk2 vddl 1k;Rpk3 pk3 vss 1k;"
bad_count=0
for s in 0 1 2 3; do
  [ "$(ctle_lines "$s" | grep -c vddl)" -eq "$s" ] && [ "$(ctle_lines "$s" | wc -l)" -eq 3 ] || bad_count=$(( bad_count + 1 ))
done
check "ctle_lines 0..3: setting s has s lines high of three" test "$bad_count" -eq 0
check "ctle_lines 3 and ctle_lines 0 differ on every line" test "$(paste -d' ' <(ctle_lines 3 | cut -d' ' -f3) <(ctle_lines 0 | cut -d' ' -f3))" = $'vddl vss\nvddl vss\nvddl vss'
for bad in 4 -1 x 02 ""; do
  check "ctle_lines refuses '$bad'" bash -c '. ./lines.sh; ! ctle_lines "$1" >/dev/null 2>&1' _ "$bad"
done
# the lane's channel by name
check "channel_lines 16db: channel_16db.sp and its subcircuit" test "$(channel_lines 16db | tr '\n' ';')" = ".include benches/models/channel_16db.sp;Xch txp txn padp padn 0 channel_16db;"
check "channel_lines 7db: today's channel.sp and subcircuit channel" test "$(channel_lines 7db | tr '\n' ';')" = ".include benches/models/channel.sp;Xch txp txn padp padn 0 channel;"
check "channel_lines 3db: channel_3db.sp and its subcircuit" test "$(channel_lines 3db | tail -n 1)" = "Xch txp txn padp padn 0 channel_3db"
for bad in 16dB 7 nokit ""; do
  check "channel_lines refuses '$bad'" bash -c '. ./lines.sh; ! channel_lines "$1" >/dev/null 2>&1' _ "$bad"
done
echo "$pass passed, $fail failed"
(( fail == 0 ))
