* Mazer-Lux output offset

.param code=32
.include cells/mazer_lux.spice
.include benches/lib/harness.spice
.include benches/lib/sequencer_cosim.spice

* dark photodiode
Ipd vpd in 0

* The second window after reset is read. Cycle 16 of its frame is sample 1, and cycle 8 of
* the next frame ends its hold.
.csparam tsample1={tcycle8 + 40*tclk}
.csparam tlater={tcycle8 + 44*tclk}
.csparam tlatest={tcycle8 + 52*tclk}
.csparam theld={tcycle8 + 64*tclk - 1n}
.csparam treset={trelease/2}
.csparam baseline={0.8*vref}
.csparam half={vdd/2}

* Each run stops at cycle 20, where every phase that reset closes is open. After ngspice's
* reset the co-simulated sequencer drives only the outputs that differ from its last ones,
* so a phase left closed at the end of one run would stay open through the next reset.
.csparam tstop={tcycle8 + 76*tclk}

.control
set num_threads=1
save v(out) v(xdut.out_int) v(valid) v(int_park) v(int_rst) v(int_gnd) v(cds_az) v(cds_clamp)
+ v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

* Read both ends of the trim range and the middle, keeping this sample's mismatch
foreach code 0 32 63
  alterparam code=$code

  * Run again when the co-simulated sequencer misses its reset, at most three times.
  * It was seen once in several hundred runs, and a rerun of the same run restarted.
  set restarted = 0
  repeat 3
    if $restarted eq 0
      reset
      tran 0.2n $&tstop 0 0.5n
      meas tran held find v(out) at=$&theld
      meas tran int1 find v(xdut.out_int) at=$&tsample1
      meas tran int2 find v(xdut.out_int) at=$&tlater
      meas tran int3 find v(xdut.out_int) at=$&tlatest
      meas tran valid_rise when v(valid)=$&half rise=1

      * Read the trim pins as the circuit saw them
      let word = 0
      let weight = 32
      foreach pin trim5 trim4 trim3 trim2 trim1 trim0
        let word = word + weight*(v($pin)[0] gt half)
        let weight = weight/2
      end

      * Count the reset phases closed while RST_N is low
      let closed = 0
      foreach phase int_park int_rst int_gnd cds_az cds_clamp
        meas tran reset_phase_v find v($phase) at=$&treset
        let closed = closed + (reset_phase_v gt half)
      end
      let valid_ns = valid_rise*1e9
      echo "code $code: trim pins read $&word, $&closed of 5 reset phases closed, first VALID at $&valid_ns ns"
      if closed eq 5
        set restarted = 1
      else
        echo "sequencer did not restart at code $code, running again"
      end
    end
  end

  * Stop on a sequencer that did not restart
  if $restarted eq 0
    echo "sequencer did not restart at code $code"
    quit 1
  end

  * offset against the nominal baseline
  let offset = 1000*(held - baseline)

  * settling left at sample 1, against the shunt ramp extrapolated back from later cycles
  let settling = 1000*(int1 - (int2 - (int3 - int2)/2))
  echo "offset_mv = $&offset"
  echo "settling_mv = $&settling"

  * Drop this code's vectors so that a failed measure cannot reuse them
  destroy all
end
.endc
.end
