* ------------------------------------------------------------------------------
* shift_low.spice  shifter outputs at the end of a start-up
* ------------------------------------------------------------------------------
* Reads the six shifter outputs of rf_forced's top after the deck's tran. In
* 8x1 every one of them is low. shift_out_end_v is the highest of them at the
* run's last point, where the start-up benches stop just past 1.0 V; each
* line's peak over the run is printed beside it. A vector that is missing
* stops the deck with no figure, because ngspice would otherwise keep the last
* good value.

.control
let shift_out_end_v = -100
foreach line xdut.ser4 xdut.ser26 xdut.s1357 xdut.xshift.parh4 xdut.xshift.parh26 xdut.xshift.parh1357
  let line_end = -100
  let line_trace = -100
  let line_trace = v($line)
  let line_end = line_trace[length(line_trace) - 1]
  let line_peak = vecmax(line_trace)
  if line_end < -50
    echo "no vector for $line"
    quit 1
  end
  echo "line $line ends at $&line_end V, peaks at $&line_peak V"
  if line_end > shift_out_end_v
    let shift_out_end_v = line_end
  end
end
print shift_out_end_v
.endc
