# Run from the project root, as in the Makefile's mim_unit target
set out build/layout/mim_unit
file mkdir $out
cd $out
load warvolt_mim_unit -silent
tech unlock *
box values 0 0 0 0

# UNIT
# One 30 x 30 um cap_cmim. Nothing is drawn under the Metal5 plate, as in
# the flying capacitor arrays.
set cell [magic::gencell_makecell sg13g2::cap_cmim w 30 l 30 nx 1 ny 1 doports 0]
load warvolt_mim_unit
box values 0 0 0 0
getcell $cell child 0 0
identify xu

# ARRAY TABS
# The unit's share of the column straps that join it to the units above and
# below: TopMetal1 over the top plates and a Metal5 tab between the bottom
# plates, over the full tile pitch (plate, 0.6 um surround each side and
# 0.6 um spacing).
set pitch [expr {30.0 + 2 * 0.6 + 0.6}]
set half [expr {$pitch / 2.0}]
box values -0.82um -${half}um 0.82um ${half}um
paint m6
box values -0.5um -${half}um 0.5um ${half}um
paint m5

# PORTS
box values -0.5um 10um 0.5um 11um
label PLUS c m6
select area label
port make 1
select clear
box values -0.5um -${half}um 0.5um [expr {0.3 - $half}]um
label MINUS c m5
select area label
port make 2
select clear

# CHECK AND WRITE
select top cell
drc check
drc catchup
puts "drc: [drc listall count total]"
gds write warvolt_mim_unit.gds
writeall force warvolt_mim_unit $cell
quit -noprompt
