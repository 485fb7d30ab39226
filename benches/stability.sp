SAIDA four-port impedance for differential and common-mode stability
.include ../cells/coil.sp
.include ../cells/saida.sp
.include ../benches/parts.sp
.param low_gain=0
.param drive_1=0 drive_2=0 drive_3=0 drive_4=0

Vsupply supply 0 {vdd}
Rsupply supply supply_l 0.1
Lsupply supply_l vdd 0.5n
Vmode mode_src 0 {low_gain*vdd}
Rmode mode_src mode 1k
Venable enable_src 0 {vdd}
Renable enable_src enable 1k
Xref iref supply reference

* unit currents into each port in turn, ports otherwise open
Iport_1 0 in_p dc 0 ac {drive_1}
Iport_2 0 in_n dc 0 ac {drive_2}
Iport_3 0 out_p dc 0 ac {drive_3}
Iport_4 0 out_n dc 0 ac {drive_4}
Xdut in_p in_n out_p out_n mode enable iref vdd 0 saida
Xmixer out_p out_n mixer_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set modes = ( hg lg )
set levels = ( 0 1 )
foreach index 1 2
  alterparam low_gain=$levels[$index]
  set mode = $modes[$index]
  foreach port 1 2 3 4
    alterparam drive_1=0
    alterparam drive_2=0
    alterparam drive_3=0
    alterparam drive_4=0
    alterparam drive_$port=1
    reset
    ac lin 1000 1e8 1e11
    let z1$port = v(in_p)
    let z2$port = v(in_n)
    let z3$port = v(out_p)
    let z4$port = v(out_n)
    set plot_$port = $curplot
  end
  setplot $plot_4
  let z11 = {$plot_1}.z11
  let z21 = {$plot_1}.z21
  let z31 = {$plot_1}.z31
  let z41 = {$plot_1}.z41
  let z12 = {$plot_2}.z12
  let z22 = {$plot_2}.z22
  let z32 = {$plot_2}.z32
  let z42 = {$plot_2}.z42
  let z13 = {$plot_3}.z13
  let z23 = {$plot_3}.z23
  let z33 = {$plot_3}.z33
  let z43 = {$plot_3}.z43
  wrdata stab_{$mode}.dat z11 z12 z13 z14 z21 z22 z23 z24 z31 z32 z33 z34 z41 z42 z43 z44
end
.endc
.end
