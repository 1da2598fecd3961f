.subckt lna_replica ir1 ir2 vb1 vb2 gnd

* STAGE-1 REPLICA
* Stage 1 runs 3 mA in 32 Nx units, so one Nx 1 at ir1 (96 uA) sits at its current density.
* The series rsil copies the Rb1 drop, scaled by the current ratio 32 (100 ohm x 32).
xq1 ir1 rb1 gnd gnd npn13G2 Nx=1                    ; Nx 1 at stage-1 density
xr1 vb1 rb1 gnd rsil w=0.5e-6 l=236e-6 b=0         ; 3.2 kohm, Rb1 x 32, same width as Rb1
xrt1 ir1 vb1 gnd rsil w=2e-6 l=0.5e-6 b=0          ; collector tie, 4 ohm, wide for the current density
xc1 vb1 gnd cap_cmim w=20e-6 l=20e-6               ; 0.6 pF, holds vb1 against base current steps

* STAGE-2 REPLICA
* Stage 2 runs 5 mA in 16 Nx units, so one Nx 1 at ir2 (320 uA) matches it.
* Each stage-2 base takes 2.5 mA / beta through Rb2 (1 kohm), copied by 8 kohm at 320 uA.
xq2 ir2 rb2 gnd gnd npn13G2 Nx=1                    ; Nx 1 at stage-2 density
xr2 vb2 rb2 gnd rsil w=0.5e-6 l=593e-6 b=0         ; 8 kohm, Rb2 x 8, same width as Rb2
xrt2 ir2 vb2 gnd rsil w=4e-6 l=0.5e-6 b=0          ; collector tie, 2 ohm, wide for the current density
xc2 vb2 gnd cap_cmim w=20e-6 l=20e-6               ; 0.6 pF, common-mode return of stage 2
.ends lna_replica
