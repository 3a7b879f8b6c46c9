# lib.sh: shell functions shared by benches/blocks/characterise.sh and benches/sampler/run.sh (sourced).
#
#   deck_prepare SRC DIR HEADER   writes DIR/deck.sp from the deck SRC with $SIGNOFF_HEADER replaced by
#                                 HEADER, $SIGNOFF_NETLIST by $SIGNOFF_NETLIST and $ROOT by the project's
#                                 root, and DIR/.spiceinit (one thread, the kit's OSDI models; no KLU, so
#                                 ngspice uses Sparse, which .noise needs)
#   deck_run DIR [ALLOWED]        runs ngspice on DIR/deck.sp (log DIR/run.log, its user and system CPU
#                                 seconds in DIR/cpu.txt); fails on a non-zero exit
#                                 or on any line of the log holding "error" (any case) that does not match
#                                 the extended regular expression ALLOWED (a search's expected misses)
#   deck_op_nodesets DIR          the first pass of a deck that reuses its operating point (benches/sampler/
#                                 sampler.sp): writes an empty DIR/nodeset.inc, runs ngspice -D op_only on
#                                 DIR/deck.sp (log DIR/op.log, CPU seconds in DIR/cpu_op.txt; it must write
#                                 DIR/op.raw, ascii), then DIR/nodeset.inc from op.raw's first point (raw_nodesets)
#   raw_nodesets RAW OUT          writes OUT: ".nodeset v(NODE)=VALUE" for every voltage of the ascii raw file
#                                 RAW at its first point, except device-internal nodes (names holding '#'),
#                                 which .nodeset can't name; fails on a raw file that is not ascii, is cut
#                                 short, or holds no voltage
#   fig FILE NAME                 prints the number of the line "NAME = number" of FILE; fails if there is
#                                 none, more than one, or it is not a finite number
#   die MESSAGE                   prints MESSAGE on stderr and exits 1
#   ctle_lines K                  prints the CTLE's peaking lines at setting K (0 to 3; docs/interfaces.md:
#                                 setting K has pk1 .. pk_K high), one resistor a line: "Rpk<i> pk<i> vddl 1k"
#                                 for i <= K, "Rpk<i> pk<i> vss 1k" for the others (a CMOS driver holding each
#                                 line, as the rotator's code lines are tied in the benches); fails on any
#                                 other K
#   signoff_env                   fails unless SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST are set (a
#                                 command bench is run by signoff, which sets them)
#   below_lane                    lowers the calling bench's scheduling priority to nice 10 (its children
#                                 inherit it): the lane bench is the whole sign-off run's longest path, and
#                                 the benches that call this (model, rotator, sampler) then take the cores
#                                 that the four lanes leave. Scheduling only: no figure and no CPU second
#                                 changes. A failed renice is reported on stderr and the bench goes on.
# Needs: root (the project's root), SIGNOFF_NETLIST, PDK_ROOT.

die() { echo "$(basename "$0"): $*" >&2; exit 1; }

ctle_lines() {
  local k=${1:-} i
  case $k in 0|1|2|3) ;; *) die "ctle_lines: no CTLE setting '$k' (0 to 3)" ;; esac
  for i in 1 2 3; do
    if [ "$i" -le "$k" ]; then echo "Rpk$i pk$i vddl 1k"; else echo "Rpk$i pk$i vss 1k"; fi
  done
}

signoff_env() {
  local v
  for v in SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST; do
    [ -n "${!v:-}" ] || die "run by signoff: $v is not set"
  done
}

below_lane() {
  renice -n 10 -p $$ > /dev/null 2>&1 || echo "$(basename "$0"): renice to 10 failed; running at the normal priority" >&2
}

deck_prepare() {
  local src=$1 dir=$2 header=$3
  [ -f "$src" ] || die "no deck $src"
  [ -f "$header" ] || die "no header $header"
  mkdir -p "$dir"
  sed -e "s|\$SIGNOFF_HEADER|$header|g" -e "s|\$SIGNOFF_NETLIST|$SIGNOFF_NETLIST|g" -e "s|\$ROOT|$root|g" \
    "$src" > "$dir/deck.sp"
  {
    echo "set num_threads=1"
    echo "set ng_nomodcheck"
    for o in psp103 psp103_nqs r3_cmc mosvar; do
      echo "osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/$o.osdi"
    done
  } > "$dir/.spiceinit"
}

deck_run() {
  local dir=$1 allowed=${2:-}
  local TIMEFORMAT='%U %S' st=0
  { time ( cd "$dir" && ngspice -b deck.sp > run.log 2>&1 ) ; } 2> "$dir/cpu.txt" || st=$?
  [ "$st" -eq 0 ] || { tail -n 20 "$dir/run.log" >&2; die "ngspice failed in $dir"; }
  local bad
  if [ -n "$allowed" ]; then
    bad=$(grep -i "error" "$dir/run.log" | grep -Ev "$allowed" || true)
  else
    bad=$(grep -i "error" "$dir/run.log" || true)
  fi
  [ -z "$bad" ] || { echo "$bad" | head -n 10 >&2; die "ngspice reported an error in $dir/run.log"; }
}

deck_op_nodesets() {
  local dir=$1
  local TIMEFORMAT='%U %S' st=0
  echo "* no node voltages yet: the operating-point pass (benches/blocks/lib.sh deck_op_nodesets)" > "$dir/nodeset.inc"
  rm -f "$dir/op.raw"
  { time ( cd "$dir" && ngspice -D op_only -b deck.sp > op.log 2>&1 ) ; } 2> "$dir/cpu_op.txt" || st=$?
  [ "$st" -eq 0 ] || { tail -n 20 "$dir/op.log" >&2; die "ngspice failed in $dir (operating-point pass)"; }
  local bad
  bad=$(grep -i "error" "$dir/op.log" || true)
  [ -z "$bad" ] || { echo "$bad" | head -n 10 >&2; die "ngspice reported an error in $dir/op.log"; }
  raw_nodesets "$dir/op.raw" "$dir/nodeset.inc.new" && mv "$dir/nodeset.inc.new" "$dir/nodeset.inc"
}

raw_nodesets() {
  local raw=$1 dst=$2
  [ -s "$raw" ] || die "no raw file $raw"
  awk '
    /^Flags:/ && $0 !~ /real/ { bad = "not a real-valued raw file"; exit }
    /^Binary:/ { bad = "binary, not ascii"; exit }
    /^No\. Variables:/ { nv = $3 + 0 }
    /^Variables:/ { invar = 1; next }
    /^Values:/ { invar = 0; inval = 1; k = 0; next }
    invar { name[$1] = $2; type[$1] = $3; nvars++; next }
    inval {
      if (k == 0) { if (NF != 2) { bad = "first point not \"index value\""; exit } val[0] = $2 }
      else { if (NF != 1) { bad = "a value line of the first point is not one number"; exit } val[k] = $1 }
      k++
      if (k == nv) { done = 1; exit }
    }
    END {
      if (bad != "") { print "raw_nodesets: " FILENAME ": " bad > "/dev/stderr"; exit 1 }
      if (nv < 1 || nvars != nv) { print "raw_nodesets: " FILENAME ": the variable list does not hold No. Variables" > "/dev/stderr"; exit 1 }
      if (!done) { print "raw_nodesets: " FILENAME ": cut short before the first point ends" > "/dev/stderr"; exit 1 }
      n = 0
      for (i = 0; i < nv; i++) {
        if (type[i] != "voltage" || name[i] ~ /#/) continue
        if (val[i] !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) {
          print "raw_nodesets: " FILENAME ": " name[i] " is not a number" > "/dev/stderr"; exit 1 }
        printf ".nodeset %s=%s\n", name[i], val[i]; n++
      }
      if (n == 0) { print "raw_nodesets: " FILENAME ": no voltage" > "/dev/stderr"; exit 1 }
    }' "$raw" > "$dst" || die "raw_nodesets: could not read $raw"
}

fig() {
  local file=$1 name=$2 vals n
  [ -f "$file" ] || die "no file $file (for $name)"
  vals=$(sed -n "s/^$name = //p" "$file")
  n=$(printf '%s' "$vals" | grep -c . || true)
  [ "$n" -eq 1 ] || die "$file: $n lines '$name = ...' (one expected)"
  awk -v v="$vals" 'BEGIN { if (v !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) exit 1 }' \
    || die "$file: $name is not a number: '$vals'"
  echo "$vals"
}

# corner_header SRC fast|slow OUT   writes OUT from the header SRC (signoff's form) by exchanging the kit's
#   corner sections (the .lib lines of cornerMOSlv, cornerMOShv, cornerRES, cornerCAP, cornerHBT and
#   cornerDIO), the .temp line and the parameters vdd and vcc, as the limits file's corners set them:
#     fast: mos_ff, res_bcs, cap_bcs, hbt_bcs, dio_ff, .temp -40, vdd 1.26, vcc 2.625
#     slow: mos_ss, res_wcs, cap_wcs, hbt_wcs, dio_ss, .temp 105, vdd 1.14, vcc 2.375
#   and its first line (a comment) by one naming the corner and SRC. Fails unless each of those nine lines
#   is in SRC exactly once.
corner_header() {
  local src=$1 which=$2 dst=$3 mos res dio temp vdd vcc pat
  case $which in
    fast) mos=ff; res=bcs; dio=ff; temp=-40; vdd=1.26; vcc=2.625 ;;
    slow) mos=ss; res=wcs; dio=ss; temp=105; vdd=1.14; vcc=2.375 ;;
    *) die "corner_header: no corner '$which' (fast or slow)" ;;
  esac
  [ -f "$src" ] || die "corner_header: no header $src"
  for pat in 'cornerMOSlv\.lib mos_' 'cornerMOShv\.lib mos_' 'cornerRES\.lib res_' 'cornerCAP\.lib cap_' \
             'cornerHBT\.lib hbt_' 'cornerDIO\.lib dio_' '^\.temp ' '^\.param vdd=' '^\.param vcc='; do
    [ "$(grep -c -- "$pat" "$src")" -eq 1 ] || die "$src: not exactly one line matching '$pat'"
  done
  sed -e "s/\(cornerMOSlv\.lib\) mos_[a-z]*/\1 mos_$mos/" -e "s/\(cornerMOShv\.lib\) mos_[a-z]*/\1 mos_$mos/" \
      -e "s/\(cornerRES\.lib\) res_[a-z]*/\1 res_$res/" -e "s/\(cornerCAP\.lib\) cap_[a-z]*/\1 cap_$res/" \
      -e "s/\(cornerHBT\.lib\) hbt_[a-z]*/\1 hbt_$res/" -e "s/\(cornerDIO\.lib\) dio_[a-z]*/\1 dio_$dio/" \
      -e "s/^\.temp .*/.temp $temp/" -e "s/^\.param vdd=.*/.param vdd=$vdd/" -e "s/^\.param vcc=.*/.param vcc=$vcc/" \
      -e "1s|^\*.*|* $which (written by benches/blocks/lib.sh corner_header from $src)|" \
      "$src" > "$dst"
}

# rotator_column TABLE COLUMN   prints column 2 (rise_ps) or 3 (fall_ps) of the rotator table (contract:
#   '#' comment lines, then 64 lines "code rise_ps fall_ps" for codes 0..63 in order) on one line, space
#   separated. Fails unless there are exactly 64 such lines, each of three numbers, codes 0..63 in order.
rotator_column() {
  local tbl=$1 col=$2
  [ -f "$tbl" ] || die "no rotator table $tbl"
  case $col in 2|3) ;; *) die "rotator_column: column 2 or 3" ;; esac
  awk -v col="$col" '
    /^[ \t]*#/ || NF == 0 { next }
    {
      if (NF != 3 || $1 != n) { bad = 1; exit }
      for (i = 2; i <= 3; i++) if ($i !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) { bad = 1; exit }
      out = out (n ? " " : "") $col; n++
    }
    END { if (bad || n != 64) exit 1; print out }' "$tbl" \
    || die "$tbl: not 64 lines 'code rise_ps fall_ps' for codes 0..63 in order"
}
