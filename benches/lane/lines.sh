# lines.sh: the lane bench's rotator lines, sourced by benches/lane/run.sh and benches/lane/test_lines.sh.
#
# A rot_o word holds rotator r's lines at bits [16 r +: 16] = {t7..t0, sb3..sb0, sa3..sa0}
# (docs/interfaces.md), written as 16 hex digits, rotator 3 first. code_word c gives the word of code c, rotator
# r at code c + 8 r: octant k = c div 8, m = c mod 8; A holds phase k or k+1 (the even one), B the odd one; B's
# weight in eighths is m in an even octant and 8 - m in an odd one (t0..t(w-1) high). codes_word gives the
# word of four codes of one's own choosing (the eye-width scan's: data rotators 0 and 2 at c + o and
# c + o + 16, edge rotators 1 and 3 at c + 8 and c + 24), and word_codes reads the four codes back.
# ctle_lines gives the CTLE's three peaking lines of a setting s (0..3), a thermometer as the logic's ctle_o
# drives them (docs/interfaces.md): pk1..pk_s high, the others low, each tied the same way as a rotator line.
# channel_lines gives the lane's channel of a name (3db, 7db, 16db): its model's include and its instance.

rotator_hex() {   # $1 code 0..63 of one rotator: prints its 16 lines {t7..t0, sb3..sb0, sa3..sa0} in hex
  local k=$(( $1 / 8 )) m=$(( $1 % 8 )) a b w
  if (( k % 2 == 0 )); then a=$(( k / 2 )); b=$(( k / 2 )); w=$m
  else a=$(( ((k + 1) / 2) % 4 )); b=$(( (k - 1) / 2 )); w=$(( 8 - m )); fi
  printf '%04x' $(( (((1 << w) - 1) << 8) | ((1 << b) << 4) | (1 << a) ))
}

code_word() {   # $1 code 0..63: prints its rot_o word
  local out="" r
  for r in 3 2 1 0; do out+=$(rotator_hex $(( ($1 + 8 * r) % 64 ))); done
  echo "$out"
}

codes_word() {   # $1..$4 rotator 0..3's codes (any integers, taken modulo 64): prints their rot_o word
  local out="" r c
  for r in 3 2 1 0; do c=${*:$(( r + 1 )):1}; out+=$(rotator_hex $(( (c % 64 + 64) % 64 ))); done
  echo "$out"
}

rotator_hexes=()   # rotator_hex of every code, filled on first use
word_codes() {   # $1 word: prints rotator 0..3's codes (each rotator's 16 lines must be some code's), or fails
  local c r h out=""
  if (( ${#rotator_hexes[@]} == 0 )); then for c in $(seq 0 63); do rotator_hexes[c]=$(rotator_hex "$c"); done; fi
  for r in 0 1 2 3; do
    h=${1:$(( (3 - r) * 4 )):4}
    for c in $(seq 0 64); do (( c < 64 )) && [ "${rotator_hexes[c]}" = "$h" ] && break; done
    (( c < 64 )) || return 1
    out+="${out:+ }$c"
  done
  echo "$out"
}

lines_words=()   # code_word of every code, filled on first use
word_code() {   # $1 word (16 hex digits, lower case): prints the code whose word it is, or fails
  local c
  if (( ${#lines_words[@]} == 0 )); then for c in $(seq 0 63); do lines_words[c]=$(code_word "$c"); done; fi
  for c in $(seq 0 63); do [ "${lines_words[c]}" = "$1" ] && { echo "$c"; return 0; }; done
  return 1
}

read_word() {   # $1 file holding one rot_o word in hex (16 digits, optional 0x, '#' comment lines): prints it
  local w
  [ -s "$1" ] || { echo "lane: rotator word file '$1' is missing or empty" >&2; return 1; }
  w=$(grep -v '^[[:space:]]*#' "$1" | tr -d '[:space:]' | tr 'A-FX' 'a-fx')
  w=${w#0x}
  [[ $w =~ ^[0-9a-f]{16}$ ]] || { echo "lane: '$1' holds '$w', not one 64-bit word in hex" >&2; return 1; }
  echo "$w"
}

word_lines() {   # $1 word: prints the 64 line resistors, each line tied to vddl (1) or vss (0) through 1 kohm
  local r h i
  for r in 0 1 2 3; do
    h=$(( 16#${1:$(( (3 - r) * 4 )):4} ))
    for i in 0 1 2 3; do
      echo "Rr${r}sa$i r${r}sa$i $( (( (h >> i) & 1 )) && echo vddl || echo vss ) 1k"
      echo "Rr${r}sb$i r${r}sb$i $( (( (h >> (4 + i)) & 1 )) && echo vddl || echo vss ) 1k"
    done
    for i in 0 1 2 3 4 5 6 7; do
      echo "Rr${r}t$i r${r}t$i $( (( (h >> (8 + i)) & 1 )) && echo vddl || echo vss ) 1k"
    done
  done
}

ctle_setting() {   # $1 a CTLE setting: prints it if it is one of 0..3 (digits only), or fails
  [[ $1 =~ ^[0-3]$ ]] || { echo "lane: '$1' is not a CTLE setting 0..3" >&2; return 1; }
  echo "$1"
}

ctle_lines() {   # $1 setting 0..3: prints the three peaking line resistors, pk1..pk_s tied to vddl, the rest to vss
  local s i
  s=$(ctle_setting "$1") || return 1
  for i in 1 2 3; do
    echo "Rpk$i pk$i $( (( i <= s )) && echo vddl || echo vss ) 1k"
  done
}

channel_lines() {   # $1 a channel's name (3db, 7db, 16db): prints the include of its model and the lane's Xch line
  local file sub
  case "$1" in
    7db) file=benches/models/channel.sp; sub=channel ;;
    3db|16db) file=benches/models/channel_$1.sp; sub=channel_$1 ;;
    *) echo "lane: '$1' is no channel of the project's (3db, 7db, 16db)" >&2; return 1 ;;
  esac
  echo ".include $file"
  echo "Xch txp txn padp padn 0 $sub"
}
