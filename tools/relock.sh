#!/bin/sh
# Re-lock: copies the locked specification files into the project.
#   tools/relock.sh LOCKDIR      (LOCKDIR: the shared lock folder)
# The limits files are copied as they are; the locked pending list is copied
# only with --pending, since the project's copy narrows it as items pass.
set -eu
[ $# -ge 1 ] || { echo "usage: tools/relock.sh LOCKDIR [--pending]" >&2; exit 2; }
lock=$1
[ -d "$lock/signoff" ] || { echo "relock: $lock/signoff is not a folder" >&2; exit 2; }
rsync -rl --exclude pending "$lock/" .
chmod u+w signoff/*.limits.toml
if [ "${2:-}" = "--pending" ]; then
    cp "$lock/signoff/pending" signoff/pending
    chmod u+w signoff/pending
fi
