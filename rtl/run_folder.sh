# Run folder of a command bench, sourced by its runner: signoff's own, else a new one under build/
run_folder() {
  local root=$1 name=$2
  if [ -n "${SIGNOFF_DIR:-}" ]; then
    mkdir -p "$SIGNOFF_DIR"
    (cd "$SIGNOFF_DIR" && pwd)
  else
    mkdir -p "$root/build"
    mktemp -d "$root/build/$name.XXXXXX"
  fi
}
