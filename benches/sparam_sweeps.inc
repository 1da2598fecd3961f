* SWEEPS OF ONE COIL FORM, files sparam_{run}_*.txt
* A log sweep from 10 MHz past 300 GHz for stability, and the linear 0.5 GHz grid from 1 to
* 100 GHz that holds 26.5, 28 and 29.5 GHz. The log sweep stops at its last point under its stop
* frequency, so it is asked for 303 GHz to reach 302 GHz. Its points are 2.3 % apart, wider than a
* dip near 165 GHz (design review, P1), so every local least of mu in either mode and every local
* most of abs(Sdd11) and abs(Sdd22) from 100 to 300 GHz is swept again at 0.2 GHz over 5 GHz
* either side, or out to its neighbours where they are further, windows that overlap merged. A run
* flat to 1e-7 is not a least. The deck looks from 99 to 301 GHz, so that a least on a band edge,
* where 100 GHz sits on the log grid, is swept too. K needs no window of its own, since mu above 1
* holds exactly where K is above 1 with abs(delta) under 1. The post script reads each fine file
* in place of the log sweep over its span.
sp dec 100 10e6 303e9
wrdata sparam_{$run}_wide.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4

* MIXED MODE
let fr = real(frequency)
let d11 = (S_1_1 - S_1_2 - S_2_1 + S_2_2)/2
let d12 = (S_1_3 - S_1_4 - S_2_3 + S_2_4)/2
let d21 = (S_3_1 - S_3_2 - S_4_1 + S_4_2)/2
let d22 = (S_3_3 - S_3_4 - S_4_3 + S_4_4)/2
let c11 = (S_1_1 + S_1_2 + S_2_1 + S_2_2)/2
let c12 = (S_1_3 + S_1_4 + S_2_3 + S_2_4)/2
let c21 = (S_3_1 + S_3_2 + S_4_1 + S_4_2)/2
let c22 = (S_3_3 + S_3_4 + S_4_3 + S_4_4)/2
let ddel = d11*d22 - d12*d21
let cdel = c11*c22 - c12*c21
let mud = (1 - mag(d11)^2)/(mag(d22 - (real(d11) - j(imag(d11)))*ddel) + mag(d12*d21))
let muc = (1 - mag(c11)^2)/(mag(c22 - (real(c11) - j(imag(c11)))*cdel) + mag(c12*c21))
let a11 = -mag(d11)
let a22 = -mag(d22)

* WINDOWS
* Local leasts by whole-vector comparisons of each point with both neighbours, since a loop over
* every point costs more than the sweep. The loop walks the band alone to merge the windows. Its
* vectors keep clear of k, which the step deck counts its states with.
let n = length(fr)
let ihi = n - 1
let imid = n - 2
let ilo = n - 3
let hit = vector(n - 2)*0
foreach curve mud muc a11 a22
  let c = {$curve}[1,$&imid]
  let l = {$curve}[0,$&ilo]
  let r = {$curve}[2,$&ihi]
  let hit = hit + (c le l)*(c le r)*((l + r - 2*c) gt 1e-7*abs(c))
end
let fc = fr[1,$&imid]
let hit = hit*(fc ge 99e9)*(fc le 301e9)
set windows = ( )
let wlo = 0
let whi = 0
let wk = floor(mean(fc lt 99e9)*length(fc) + 0.5)
while wk < n - 2
  if hit[wk] > 0.5
    let i = wk + 1
    let lo_i = fr[i] - 5e9
    if fr[i-1] < lo_i
      let lo_i = fr[i-1]
    end
    let hi_i = fr[i] + 5e9
    if fr[i+1] > hi_i
      let hi_i = fr[i+1]
    end
    if lo_i <= whi
      let whi = hi_i
    else
      if whi > 0
        set windows = ( $windows $&wlo $&whi )
      end
      let wlo = lo_i
      let whi = hi_i
    end
    if whi > fr[n-1]
      let whi = fr[n-1]
    end
  end
  let wk = wk + 1
end
if whi > 0
  set windows = ( $windows $&wlo $&whi )
end

* FINE SWEEPS
set lo = 0
set nfine = 0
foreach edge $windows
  if $lo = 0
    set lo = $edge
  else
    let npts = floor(($edge - $lo)/0.2e9 + 0.5) + 1
    sp lin $&npts $lo $edge
    let knext = $nfine + 1
    set nfine = $&knext
    wrdata sparam_{$run}_fine{$nfine}.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
    set lo = 0
  end
end

* CHANNEL GRID
sp lin 199 1e9 100e9
wrdata sparam_{$run}.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
