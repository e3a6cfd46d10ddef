* tb_fine_enc: the fine encoder (fine_enc.spice) against the Tcl rule it implements
* (flow/lib/decode.tcl fine_code), at its corner, on DC operating points:
*   clean codes     a run of m ones from a1 (m = 0..16)
*   inner bubble    m ones with a1..a(m) and a(m-1) cleared (m = 3..16)
*   lone one above  m ones and a(m+2) set (m = 1..14)
* fine_enc.tcl decodes the printed c3..c0 and compares every pattern with fine_code.
* post: fine_enc.tcl
* figures: enc_patterns enc_errors
* assert: enc_errors <= 0
.include ../gates/gates.spice
.include fine_enc.spice
VDD vdd 0 {vdd}
VA1 a1 0 0
VA2 a2 0 0
VA3 a3 0 0
VA4 a4 0 0
VA5 a5 0 0
VA6 a6 0 0
VA7 a7 0 0
VA8 a8 0 0
VA9 a9 0 0
VA10 a10 0 0
VA11 a11 0 0
VA12 a12 0 0
VA13 a13 0 0
VA14 a14 0 0
VA15 a15 0 0
VA16 a16 0 0
XE a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 c0 c1 c2 c3 vdd 0 fine_enc
.control
let vhi = $vdd_half * 2
echo "MEAS vdd_half_meas $vdd_half"
let kind = 0
while kind < 3
  let m = 0
  while m <= 16
    let ok = 1
    if kind = 1
      if m < 3
        let ok = 0
      end
    end
    if kind = 2
      if m > 14
        let ok = 0
      end
      if m < 1
        let ok = 0
      end
    end
    if ok = 1
      let n = 1
      while n <= 16
        let bit = n <= m
        if kind = 1
          if n = m - 1
            let bit = 0
          end
        end
        if kind = 2
          if n = m + 2
            let bit = 1
          end
        end
        let v = bit * vhi
        alter VA$&n dc = $&v
        let n = n + 1
      end
      op
      echo "ENC $&kind $&m $&v(c3) $&v(c2) $&v(c1) $&v(c0)"
      destroy all
    end
    let m = m + 1
  end
  let kind = kind + 1
end
.endc
