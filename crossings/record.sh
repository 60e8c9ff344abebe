#!/usr/bin/env bash
# Crossings record
set -u

config=crossings/beadriver.toml
record=doc/crossings.md
jobs=${JOBS:-2}
benches=${BENCHES:-"composite switch dc headroom openloop settle thd psrr step iq powerdown chop chopdrv control"}

# Corner names of the crossings configuration
corners=$(awk -F'"' '/^name = /{print $2}' "$config" | paste -sd, -)
if [ -z "$corners" ]; then
    echo "$config names no corner" >&2
    exit 2
fi

# Header
temporary=$(mktemp)
trap 'rm -f "$temporary"' EXIT
{
    echo "# Crossings"
    echo
    echo "Made by \`make crossings\` on $(date -u '+%Y-%m-%d %H:%M UTC') at commit $(git rev-parse --short HEAD)$(git diff --quiet HEAD -- . ':!'"$record" || echo ', with uncommitted changes')."
    echo "Each bench ran once at every corner of \`$config\`. Below each command is what signoff"
    echo "printed, unedited, failures included."
} > "$temporary"

# Each bench at every crossing
failed=0
for bench in $benches; do
    command="signoff sim $config $bench --corner $corners --samples 0 -j $jobs --out build/crossings/$bench"
    echo "running $bench at $corners"
    output=$($command 2>&1)
    status=$?
    [ $status -eq 0 ] || failed=$((failed + 1))
    {
        echo
        echo "## $bench"
        echo
        echo '```'
        echo "\$ $command"
        echo "$output"
        echo "exit status $status"
        echo '```'
    } >> "$temporary"
done

mv "$temporary" "$record"
trap - EXIT
echo "wrote $record"
if [ $failed -gt 0 ]; then
    echo "$failed of $(echo $benches | wc -w) benches exited non-zero; $record holds what signoff printed"
    exit 1
fi
