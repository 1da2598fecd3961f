* AIMED ENDS, from an AC reading of the deck's own circuit
* Needs the variables aimlo and aimhi (the span searched) and aimsign (-1 differential mode, 1 common
* mode), the parameters of the port terminations (rsrc lsrc rload), of the aimed branches across the
* ports (ril lai ric cai rol lao roc cao) and of the AC probes (acin acout), which drive the n side
* by aimsign. Leaves the aimed branches set and the vectors faim, xin, xout and gaim in the plot
* named by the variable aimplot, or the variable aimnegative at 1 where abs(S11) of the mode
* reaches 1.
* In common mode the reference is 25 ohm and a reactance X across the port stands for X/2 from
* each side to ground, so a deck that grounds the midpoint of each branch ends each side in the
* aimed reactance. The formulas below then hold in both modes.

* PORTS IN 50 OHM A SIDE
alterparam rsrc = 50
alterparam lsrc = 1f
alterparam rload = 50
alterparam ril = 1g
alterparam ric = 1g
alterparam rol = 1g
alterparam roc = 1g

* COARSE, THEN FINE ROUND THE COARSE MOST
* A differential current into each port in turn gives the loaded Z, and S (100 ohm) is 2 Z/100 - 1.
* In common mode 1 A into each side gives v(p) + v(n) = 4 Zc, and S (25 ohm) is 2 Zc/25 - 1, the same
* expression.
* The aim is the most of abs(C) + r, the largest output reflection that a lossless source can give,
* where C and r are the centre and radius of the circle of Gamma_out over abs(Gamma_S) = 1.
set aimstart = $aimlo
set aimstop = $aimhi
set aimpoints = 401
set aimnegative = 0
foreach pass coarse fine
  alterparam acin = 1
  alterparam acout = 0
  reset
  ac lin $aimpoints $aimstart $aimstop
  let z11 = v(inp) + $aimsign*v(inn)
  let z21 = v(outp) + $aimsign*v(outn)
  set aimin = $curplot
  alterparam acin = 0
  alterparam acout = 1
  reset
  ac lin $aimpoints $aimstart $aimstop
  let fr = real(frequency)
  let s11 = {$aimin}.z11/50 - 1
  let s21 = {$aimin}.z21/50
  let s12 = (v(inp) + $aimsign*v(inn))/50
  let s22 = (v(outp) + $aimsign*v(outn))/50 - 1
  let g11 = 1 - mag(s11)^2

  * A negative input port has no largest reflection, so the aim stops there.
  if vecmin(g11) <= 0
    set aimnegative = 1
    break
  end
  let cen = s22 + s12*s21*(real(s11) - j(imag(s11)))/g11
  let rad = mag(s12*s21)/g11
  let gout = mag(cen) + rad
  * first index of the most, by whole-vector operations in place of a loop over the points
  let n = length(fr)
  let idx = vector(n)
  let k = vecmin(idx + (gout lt vecmax(gout))*1e9)

  * fine span, one coarse step either side
  let lo = fr[0]
  if k > 0
    let lo = fr[k-1]
  end
  let hi = fr[n-1]
  if k < n - 1
    let hi = fr[k+1]
  end
  set aimstart = $&lo
  set aimstop = $&hi
  set aimpoints = 201
end

if $aimnegative < 0.5
  * LOSSLESS ENDS
  * Gamma_S on the unit circle that gives the largest Gamma_out, and Gamma_L of unit size that
  * turns Gamma_L Gamma_out onto the positive real axis. In differential mode each is a reactance
  * across its port and the common mode is left open. The same reactances from each side to ground
  * let lna's ring decay at ff_cold, since the p/n asymmetry of the drawn wiring passes it into the
  * common mode that they also end.
  let faim = fr[k]
  let waim = 2*pi*faim
  let gaim = gout[k]
  let gamma_out = cen[k]*(1 + rad[k]/mag(cen[k]))
  let gamma_src = (s22[k] - gamma_out)/(s11[k]*s22[k] - s12[k]*s21[k] - s11[k]*gamma_out)
  let gamma_load = (real(gamma_out) - j(imag(gamma_out)))/mag(gamma_out)
  let xin = imag(100*(1 + gamma_src)/(1 - gamma_src))
  let xout = imag(100*(1 + gamma_load)/(1 - gamma_load))
  set aimplot = $curplot

  * BRANCHES, AN INDUCTOR OR A CAPACITOR BY SIGN, 1 MOHM IN SERIES
  if xin > 0
    let lval = xin/waim
    alterparam lai = $&lval
    alterparam ril = 1m
  else
    let cval = -1/(waim*xin)
    alterparam cai = $&cval
    alterparam ric = 1m
  end
  if xout > 0
    let lval = xout/waim
    alterparam lao = $&lval
    alterparam rol = 1m
  else
    let cval = -1/(waim*xout)
    alterparam cao = $&cval
    alterparam roc = 1m
  end
  echo "kick aim: $&faim Hz, reflection $&gaim, $&xin ohm across the inputs, $&xout ohm across the outputs"
else
  echo "kick aim: abs(S11) of the mode reaches 1 from $aimstart to $aimstop Hz, no aimed run"
end

* PORTS OPEN BUT FOR THE AIMED BRANCHES
alterparam acin = 0
alterparam acout = 0
alterparam rsrc = 1g
alterparam rload = 1g
