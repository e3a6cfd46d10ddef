#!/usr/bin/env bash
# deps.sh: install what this machine lacks of .ci/deps.tsv (command -> Debian package). A
# package is installed only when `command -v` does not find its command (tools built into
# /usr/local are kept); apt-get update runs once, first, and only when something is missing.
#   .ci/deps.sh             install the missing packages
#   .ci/deps.sh --dry-run   print what would be installed, install nothing
# Prints 'install <pkg> (for <cmd>)' per package, 'MISSING: <cmd> ...' for a command with no
# package; exit 1 when such a command is missing or an install fails.
set -u
dry=0
[ "${1:-}" = "--dry-run" ] && dry=1
case "$0" in */*) here="${0%/*}" ;; *) here=. ;; esac
[ -f "$here/deps.tsv" ] || { echo "MISSING: $here/deps.tsv"; exit 1; }
pkgs=()
bad=0
while IFS=$'\t' read -r cmd pkg note; do
    case "$cmd" in ''|'#'*) continue ;; esac
    command -v "$cmd" >/dev/null 2>&1 && continue
    if [ "$pkg" = "-" ]; then
        echo "MISSING: $cmd has no Debian package: install it by hand ($note)"
        bad=1
    else
        echo "install $pkg (for $cmd)"
        case " ${pkgs[*]:-} " in *" $pkg "*) ;; *) pkgs+=("$pkg") ;; esac
    fi
done < "$here/deps.tsv"
if [ ${#pkgs[@]} -eq 0 ]; then
    echo "deps: nothing to install"
elif [ $dry -eq 1 ]; then
    echo "deps: would run apt-get update; apt-get install -y ${pkgs[*]}"
else
    sudo=""
    [ "${EUID:-0}" -ne 0 ] && sudo="sudo"
    $sudo apt-get update && DEBIAN_FRONTEND=noninteractive $sudo apt-get install -y "${pkgs[@]}" || bad=1
fi
exit $bad
