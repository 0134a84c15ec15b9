#!/usr/bin/env bash
# tests/path_without.sh TOOL DIR: print a PATH without TOOL: every PATH folder holding it is replaced by a folder
# under DIR of symlinks to all its other entries.  Exit 1 if TOOL is still found on the new PATH.
set -u
tool=$1 tmp=$2
newpath= i=0
IFS=: read -ra dirs <<<"$PATH"
for d in "${dirs[@]}"; do
  if [ -n "$d" ] && [ -e "$d/$tool" ]; then
    i=$((i + 1)); mkdir -p "$tmp/p$i"
    for f in "$d"/* "$d"/.[!.]*; do
      [ -e "$f" ] && [ "$(basename "$f")" != "$tool" ] && ln -s "$f" "$tmp/p$i/"
    done
    d=$tmp/p$i
  fi
  newpath+=${newpath:+:}$d
done
PATH=$newpath command -v "$tool" >/dev/null 2>&1 && exit 1
echo "$newpath"
