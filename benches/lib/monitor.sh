# Monitor benches: the skew asked for, the phases' reference spacing and a spacing code sum's reading

# skew_deg, checked against the DAC's range
monitor_skew() {
  local skew=${SIGNOFF_SKEW_DEG:?the $bench bench needs skew_deg (--at skew_deg=N)}
  [[ $skew =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "skew_deg is not a number: $skew"
  awk -v s="$skew" 'BEGIN { exit !(s >= -15 && s <= 15) }' || fail "skew_deg $skew lies outside the DAC's range"
  echo "$skew"
}

# girmeas on the phases that the averagers were preset from
monitor_phases() {
  local phases cycles
  phases=$("$bin/girmeas" quad "$dir/monitor_phases.raw" --i "v(i)" --q "v(q)" --ib "v(ib)" --qb "v(qb)" --vdd "$vdd" \
    --from 0.8n --to 2n) || fail "girmeas quad failed on $dir/monitor_phases.raw"
  cycles=$(figure cycles "$phases")
  [ "$cycles" -ge 2 ] || fail "only $cycles cycles of i in $dir/monitor_phases.raw"
  echo "$phases"
}

# The spacing channel averages the rising and falling spacings of i to q and ib to qb.
monitor_reference() {
  awk -v a="$(figure spacing_rise_iq_deg "$1")" -v b="$(figure spacing_fall_iq_deg "$1")" \
    -v c="$(figure spacing_rise_ibqb_deg "$1")" -v d="$(figure spacing_fall_ibqb_deg "$1")" \
    'BEGIN { printf "%.4f", (a + b + c + d) / 4 - 90 }'
}

# Tap 73 + code lies at 73.5 + code units of 180, so a sum s of the two codes reads 74 + s/2 units
# (for spacing, the averager's difference from its complement against the tap's from its mirror).
monitor_reading() {
  awk -v s="$1" 'BEGIN { printf "%.4f", 90 - (74 + s / 2) }'
}
