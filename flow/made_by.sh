#!/bin/bash
# usage: flow/made_by.sh "COMMAND"   One line for a report's header: "Made by `COMMAND` at commit REV", with
# " with uncommitted changes" when the sources (cells src tech flow mk spec) differ from that commit, so a committed
# report names what made it and a report of an uncommitted tree says so.
set -uo pipefail
rev=$(git rev-parse --short HEAD 2>/dev/null) || rev="no commit"
[[ -z $(git status --porcelain -- cells src tech flow mk spec 2>/dev/null) ]] || rev="$rev with uncommitted changes"
echo "Made by \`$1\` at commit $rev"
