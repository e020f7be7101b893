#!/usr/bin/env bash
# tools/install-deps against package locks that another process holds.
#   held lock, packages missing   must fail after the wait, naming the holder
#   held lock, nothing missing    must pass at once, since apt-get is not needed
# The locks are taken as apt takes them (fcntl), by a Python process of our own. A stub
# dpkg-query on the PATH makes every package missing, so that the script reaches apt-get.
set -euo pipefail
cd "$(dirname "$0")/.."

sudo=""
[ "$(id -u)" -eq 0 ] || sudo="sudo"
work="$(mktemp -d)"
holder_pid=""
cleanup() { [ -z "$holder_pid" ] || $sudo kill "$holder_pid" 2> /dev/null || true; rm -rf "$work"; }
trap cleanup EXIT

# HOLD THE LOCKS
# Prints "held" once every lock is taken, then sleeps until killed
$sudo python3 -c '
import fcntl, os, sys, time
files = [open(path, "a") for path in sys.argv[1:]]
for f in files:
    fcntl.lockf(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
print("held", os.getpid(), flush=True)
time.sleep(600)
' /var/lib/dpkg/lock-frontend /var/lib/dpkg/lock /var/lib/apt/lists/lock > "$work/holder.out" 2> "$work/holder.err" &
holder_pid=$!
for _ in $(seq 50); do grep -q '^held ' "$work/holder.out" && break; sleep 0.1; done
held_by="$(sed -n 's/^held \([0-9][0-9]*\)$/\1/p' "$work/holder.out")"
[ -n "$held_by" ] || { echo "install-deps lock test: could not take the package locks:"; cat "$work/holder.err"; exit 1; }

status=0

# NOTHING MISSING: no apt-get, so no wait
start=$SECONDS
if APT_LOCK_WAIT=3 tools/install-deps > "$work/none.out" 2>&1; then
  [ $((SECONDS - start)) -le 1 ] || { echo "nothing missing: took $((SECONDS - start)) s, though no lock is needed"; status=1; }
else
  echo "nothing missing: failed with the lock held:"; cat "$work/none.out"; status=1
fi

# EVERY PACKAGE MISSING: waits 3 s, then names the holder
mkdir -p "$work/bin"
printf '#!/bin/sh\nexit 1\n' > "$work/bin/dpkg-query"
chmod +x "$work/bin/dpkg-query"
start=$SECONDS
if PATH="$work/bin:$PATH" APT_LOCK_WAIT=3 tools/install-deps > "$work/held.out" 2>&1; then
  echo "held lock: install-deps passed"; status=1
else
  took=$((SECONDS - start))
  [ "$took" -ge 3 ] || { echo "held lock: gave up after $took s, before the 3 s wait was spent"; status=1; }
  [ "$took" -le 30 ] || { echo "held lock: took $took s for a 3 s wait"; status=1; }
  message="$(grep '^install-deps: gave up' "$work/held.out" || true)"
  [ -n "$message" ] || { echo "held lock: no closing message:"; tail -n 5 "$work/held.out"; status=1; }
  case "$message" in
    *"held by process $held_by (python3)"*) ;;
    *) echo "held lock: the message does not name process $held_by (python3): $message"; status=1;;
  esac
fi

# A GARBLED WAIT
if PATH="$work/bin:$PATH" APT_LOCK_WAIT=3s tools/install-deps > "$work/garbled.out" 2>&1; then
  echo "garbled wait: passed"; status=1
elif ! grep -q 'APT_LOCK_WAIT is a whole number' "$work/garbled.out"; then
  echo "garbled wait: refused without saying why:"; cat "$work/garbled.out"; status=1
fi

[ $status -eq 0 ] && echo "install-deps lock test: 3 cases passed"
exit $status
