# Shared steps of the sweep scripts, sourced by them

# Empty the run folder and note the circuit
note_circuit() {
  local config=$1 runs=$2
  rm -rf "$runs"
  mkdir -p "$runs"
  python3 tools/sweeps.py state "$config" "$runs/state.json"
}

# Run signoff sim in a folder of its own, keeping its command line, output and exit status
run() {
  local folder=$1
  shift
  mkdir -p "$folder"
  echo "$*" > "$folder/command"
  "$@" > "$folder/log" 2>&1
  echo $? > "$folder/rc"
  echo "done $(basename "$folder") (exit $(cat "$folder/rc"))"
}
