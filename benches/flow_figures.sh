# figures of the flow bench, sourced by flow.sh

fail() {
  echo "flow: $1" >&2
  if [ -n "${2:-}" ] && [ -f "$2" ]; then
    tail -n 30 "$2" >&2
  fi
  exit 1
}

# a figure must be a plain finite number within limit; OpenSTA reports 1e+30 for no path
figure() {
  local name=$1 value=$2 limit=$3 source=$4
  [[ "$value" =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || fail "no $name in $source" "$source"
  awk -v x="$value" -v limit="$limit" 'BEGIN { exit !(x > -limit && x < limit) }' \
    || fail "$name of $value in $source is out of range" "$source"
}

# the value after key on the line "result ..." of a tool's log, one line only
result() {
  local key=$1 log=$2 values
  values=$(awk -v key="$key" '$1 == "result" { for (i = 2; i < NF; i++) if ($i == key) print $(i + 1) }' "$log")
  [ -n "$values" ] && [ "$(wc -l <<< "$values")" -eq 1 ] || fail "expected one $key result in $log" "$log"
  echo "$values"
}

# the smaller of two slacks
worst() {
  awk -v a="$1" -v b="$2" 'BEGIN { print (a < b) ? a : b }'
}
