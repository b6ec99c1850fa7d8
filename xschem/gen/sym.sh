#!/bin/bash
# Types out a box symbol: sym.sh NAME PORT:DIR ... > NAME.sym (pins down the left side, in subcircuit order)
name=$1; shift
count=$#
height=$(( count * 20 + 20 ))
printf 'v {xschem version=3.4.5 file_version=1.2}\nG {}\n'
printf 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}\nV {}\nS {}\nE {}\n'
printf 'L 4 -80 -20 80 -20 {}\nL 4 80 -20 80 %s {}\nL 4 80 %s -80 %s {}\nL 4 -80 %s -80 -20 {}\n' $((height - 20)) $((height - 20)) $((height - 20)) $((height - 20))
printf 'T {@symname} -60 -40 0 0 0.3 0.3 {}\nT {@name} -60 %s 0 0 0.3 0.3 {}\n' $((height - 15))
y=0
for entry in "$@"; do
  port=${entry%%:*}; dir=${entry##*:}
  printf 'L 7 -100 %s -80 %s {}\n' $y $y
  printf 'B 5 -102.5 %s -97.5 %s {name=%s dir=%s}\n' $(echo "$y - 2.5" | bc) $(echo "$y + 2.5" | bc) "$port" "$dir"
  printf 'T {%s} -75 %s 0 0 0.2 0.2 {}\n' "$port" $((y - 6))
  y=$((y + 20))
done
