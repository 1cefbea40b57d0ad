Ingavar gain at 433.92 MHz for every code, with every cell's schematic

* signoff drops the copy of any cell that it supplies, drawn or not
.include chain/ingavar.spice
.include build/cells/ingavar_input.spice
.include build/cells/ingavar_dmgtr.spice
.include build/cells/ingavar_buffer.spice
.include build/cells/ingavar_bias.spice
.include build/cells/ingavar_detector.spice
.include build/logic/ingavar_logic_gates.spice
.include benches/board.spice
.include benches/static_pins.spice

* the logic acts at the operating point here, so its synthesised cells stand in for the co-simulation
.param vdd=1.8 code=0 trim=4
vsource rf_src 0 dc 0 ac 1
vstrobe strobe_drive 0 0

.control
let index = 0
while index < 16
  alterparam code = $&index
  reset
  ac lin 1 433.92e6 433.92e6
  let output = mag(v(out_p) - v(out_n))
  let input = mag(v(rf_in))
  echo "output$&index $&output" >> gain.txt
  echo "input$&index $&input" >> gain.txt
  let index = index + 1
end
rusage time
.endc
.end
