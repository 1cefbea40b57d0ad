Ingavar gain at 433.92 MHz for every code, at every trim code from 1 to 7

* signoff drops the copy of any cell that it supplies, so the configuration of the drawn core alone
* takes the other cells' schematics from here
.include chain/ingavar.spice
.include build/cells/ingavar_input.spice
.include build/cells/ingavar_dmgtr.spice
.include build/cells/ingavar_buffer.spice
.include build/cells/ingavar_bias.spice
.include build/cells/ingavar_detector.spice
.include build/cells/ingavar_decoupling.spice
.include build/logic/ingavar_logic_gates.spice
.include benches/board.spice
.include benches/static_pins.spice

* KLU gives the same figures as the default solver here and is three times faster with the core's
* wiring resistance extracted
.options klu

* the logic acts at the operating point here, so its synthesised cells stand in for the co-simulation
.param vdd=1.8 code=0 trim=4
vsource rf_src 0 dc 0 ac 1
vstrobe strobe_drive 0 0

* every trim code that the search could hold, so the worst of them bounds the part
* The pins are moved with alter, since alterparam needs a reset that costs seconds on the extracted core.
.control
let supply = @vsupply[dc]
let trim_index = 1
while trim_index < 8
  let level = supply * (trim_index - 2 * floor(trim_index / 2))
  alter vtrim0 dc = $&level
  let level = supply * (floor(trim_index / 2) - 2 * floor(trim_index / 4))
  alter vtrim1 dc = $&level
  let level = supply * floor(trim_index / 4)
  alter vtrim2 dc = $&level
  let index = 0
  while index < 16
    let level = supply * (index - 2 * floor(index / 2))
    alter vgain0 dc = $&level
    let level = supply * (floor(index / 2) - 2 * floor(index / 4))
    alter vgain1 dc = $&level
    let level = supply * (floor(index / 4) - 2 * floor(index / 8))
    alter vgain2 dc = $&level
    let level = supply * floor(index / 8)
    alter vgain3 dc = $&level
    ac lin 1 433.92e6 433.92e6
    let output = mag(v(out_p) - v(out_n))
    let input = mag(v(rf_in))
    echo "output$&trim_index:$&index $&output" >> gain.txt
    echo "input$&trim_index:$&index $&input" >> gain.txt
    destroy
    let index = index + 1
  end
  let trim_index = trim_index + 1
end
rusage time
.endc
.end
