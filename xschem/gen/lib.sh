# Schematic text helpers
# Each call types out one instance of a kit device, the labels on its pins and the reason for its size.

header() {
  printf 'v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n'
  printf 'T {%s} -100 -260 0 0 0.4 0.4 {}\n' "$1"
}

# pin KIND NAME X Y
pin() {
  printf 'C {%s.sym} %s %s 0 0 {name=p_%s lab=%s}\n' "$1" "$3" "$4" "$2" "$2"
}

# mos NAME MODEL X Y W L NF DRAIN GATE SOURCE BULK REASON
mos() {
  printf 'C {sky130_fd_pr/%s.sym} %s %s 0 0 {name=%s\nW=%s\nL=%s\nnf=%s\nmult=1\n' "$2" "$3" "$4" "$1" "$5" "$6" "$7"
  printf 'ad="'"'"'int((nf+1)/2) * W/nf * 0.29'"'"'"\npd="'"'"'2*int((nf+1)/2) * (W/nf + 0.29)'"'"'"\n'
  printf 'as="'"'"'int((nf+2)/2) * W/nf * 0.29'"'"'"\nps="'"'"'2*int((nf+2)/2) * (W/nf + 0.29)'"'"'"\n'
  printf 'nrd="'"'"'0.29 / W'"'"'" nrs="'"'"'0.29 / W'"'"'"\nsa=0 sb=0 sd=0\nmodel=%s\nspiceprefix=X\n}\n' "$2"
  # the kit's pfet symbols have the source on top, the nfet symbols the drain
  local top=$(($4 - 30)) bottom=$(($4 + 30))
  case $2 in pfet*) top=$(($4 + 30)); bottom=$(($4 - 30));; esac
  printf 'C {lab_pin.sym} %s %s 0 0 {name=l_%s_d lab=%s}\n' $(($3 + 20)) $top "$1" "$8"
  printf 'C {lab_pin.sym} %s %s 0 0 {name=l_%s_g lab=%s}\n' $(($3 - 20)) "$4" "$1" "$9"
  printf 'C {lab_pin.sym} %s %s 0 0 {name=l_%s_s lab=%s}\n' $(($3 + 20)) $bottom "$1" "${10}"
  printf 'C {lab_pin.sym} %s %s 0 0 {name=l_%s_b lab=%s}\n' $(($3 + 20)) "$4" "$1" "${11}"
  printf 'T {%s} %s %s 0 0 0.15 0.15 {}\n' "${12}" $(($3 + 40)) $(($4 + 36))
}

# res NAME X Y W L P M BULK REASON
res() {
  printf 'C {sky130_fd_pr/res_high_po.sym} %s %s 0 0 {name=%s W=%s L=%s model=res_high_po spiceprefix=X mult=1}\n' "$2" "$3" "$1" "$4" "$5"
  printf 'C {lab_pin.sym} %s %s 0 0 {name=l_%s_p lab=%s}\n' "$2" $(($3 - 30)) "$1" "$6"
  printf 'C {lab_pin.sym} %s %s 0 0 {name=l_%s_m lab=%s}\n' "$2" $(($3 + 30)) "$1" "$7"
  printf 'C {lab_pin.sym} %s %s 0 0 {name=l_%s_b lab=%s}\n' $(($2 - 20)) "$3" "$1" "$8"
  printf 'T {%s} %s %s 0 0 0.15 0.15 {}\n' "$9" $(($2 + 20)) $(($3 + 36))
}

# cap NAME X Y VALUE A B REASON  (estimated wire load, kept in the schematic)
wire() {
  printf 'C {capa.sym} %s %s 0 0 {name=%s value=%s}\n' "$2" "$3" "$1" "$4"
  printf 'C {lab_pin.sym} %s %s 0 0 {name=l_%s_p lab=%s}\n' "$2" $(($3 - 30)) "$1" "$5"
  printf 'C {lab_pin.sym} %s %s 0 0 {name=l_%s_m lab=%s}\n' "$2" $(($3 + 30)) "$1" "$6"
  printf 'T {%s} %s %s 0 0 0.15 0.15 {}\n' "$7" $(($2 + 20)) $(($3 + 36))
}

# mim NAME X Y W L TOP BOTTOM REASON  (the kit's MIM capacitor, about 2 fF/um2)
mim() {
  printf 'C {sky130_fd_pr/cap_mim_m3_1.sym} %s %s 0 0 {name=%s model=cap_mim_m3_1 W=%s L=%s MF=1 spiceprefix=X}\n' "$2" "$3" "$1" "$4" "$5"
  printf 'C {lab_pin.sym} %s %s 0 0 {name=l_%s_c0 lab=%s}\n' "$2" $(($3 - 30)) "$1" "$6"
  printf 'C {lab_pin.sym} %s %s 0 0 {name=l_%s_c1 lab=%s}\n' "$2" $(($3 + 30)) "$1" "$7"
  printf 'T {%s} %s %s 0 0 0.15 0.15 {}\n' "$8" $(($2 + 20)) $(($3 + 36))
}

# res141 NAME X Y L P M BULK REASON  (res_high_po of the drawn width 1.41 um, one segment)
res141() {
  printf 'C {sky130_fd_pr/res_high_po_1p41.sym} %s %s 0 0 {name=%s L=%s model=res_high_po_1p41 spiceprefix=X mult=1}\n' "$2" "$3" "$1" "$4"
  printf 'C {lab_pin.sym} %s %s 0 0 {name=l_%s_p lab=%s}\n' "$2" $(($3 - 30)) "$1" "$5"
  printf 'C {lab_pin.sym} %s %s 0 0 {name=l_%s_m lab=%s}\n' "$2" $(($3 + 30)) "$1" "$6"
  printf 'C {lab_pin.sym} %s %s 0 0 {name=l_%s_b lab=%s}\n' $(($2 - 20)) "$3" "$1" "$7"
  [ -n "$8" ] && printf 'T {%s} %s %s 0 0 0.15 0.15 {}\n' "$8" $(($2 + 20)) $(($3 + 36))
  return 0
}
