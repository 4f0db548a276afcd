* Operating point of the integrator benches

* Hold vcmfb at start_vcmfb in the transient's operating point.  The CMFB's
* capacitors leave vcmfb without a DC value, and any other value puts the
* outputs at a rail before the first clock.
.param start_vcmfb=0.43
.ic v(xdut.vcmfb)={start_vcmfb}
.csparam target={vcm}

.control
* Bisect for the vcmfb that puts the outputs at vcm: a rising vcmfb lowers
* the output common mode
setplot const
let low = 0.1
let high = 0.8
repeat 16
  setplot const
  let middle = (low + high) / 2
  alterparam start_vcmfb = $&middle
  reset
  tran 1n 1n
  let common = (v(outp)[0] + v(outn)[0]) / 2
  if common > target
    setplot const
    let low = middle
  else
    setplot const
    let high = middle
  end
end

* Start from the middle of the last interval
setplot const
let middle = (low + high) / 2
alterparam start_vcmfb = $&middle
reset
.endc
