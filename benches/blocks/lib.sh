# lib.sh: shell functions shared by benches/blocks/characterise.sh and benches/sampler/run.sh (sourced).
#
#   deck_prepare SRC DIR HEADER   writes DIR/deck.sp from the deck SRC with $SIGNOFF_HEADER replaced by
#                                 HEADER, $SIGNOFF_NETLIST by $SIGNOFF_NETLIST and $ROOT by the project's
#                                 root, and DIR/.spiceinit (one thread, the kit's OSDI models; no KLU, so
#                                 ngspice uses Sparse, which .noise needs)
#   deck_run DIR [ALLOWED]        runs ngspice on DIR/deck.sp (log DIR/run.log); fails on a non-zero exit
#                                 or on any line of the log holding "error" (any case) that does not match
#                                 the extended regular expression ALLOWED (a search's expected misses)
#   fig FILE NAME                 prints the number of the line "NAME = number" of FILE; fails if there is
#                                 none, more than one, or it is not a finite number
#   die MESSAGE                   prints MESSAGE on stderr and exits 1
# Needs: root (the project's root), SIGNOFF_NETLIST, PDK_ROOT.

die() { echo "$(basename "$0"): $*" >&2; exit 1; }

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
  ( cd "$dir" && ngspice -b deck.sp > run.log 2>&1 ) || { tail -n 20 "$dir/run.log" >&2; die "ngspice failed in $dir"; }
  local bad
  if [ -n "$allowed" ]; then
    bad=$(grep -i "error" "$dir/run.log" | grep -Ev "$allowed" || true)
  else
    bad=$(grep -i "error" "$dir/run.log" || true)
  fi
  [ -z "$bad" ] || { echo "$bad" | head -n 10 >&2; die "ngspice reported an error in $dir/run.log"; }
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
