#!/usr/bin/env bash
folder=$1
if [ -z "$folder" ] || [ ! -d "$folder" ]; then
    echo "kit_names: no platform folder ${folder:-given}" >&2
    exit 2
fi
if [ -z "$(find "$folder" -type f -print -quit)" ]; then
    echo "kit_names: $folder holds no file" >&2
    exit 2
fi

# grep -a reads the GDS as text, since a cell name in a GDS is plain bytes
found=$(grep -rlaF sky130_fd_sc_ "$folder")
case $? in
    0)
        echo "kit_names: sky130_fd_sc_ in" $found >&2
        exit 1
        ;;
    1)
        exit 0
        ;;
    *)
        echo "kit_names: grep failed on $folder" >&2
        exit 2
        ;;
esac
