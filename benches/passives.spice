* thaboost bench models: the lumped passives outside the drawn IP (never drawn, never in the core).
* Values are for 2.44 GHz (the middle of MBAN 2.36-2.40 GHz and BLE 2.402-2.480 GHz); each with its reason.
* Specification, statement of work: transformer k 0.8, Q 9 primary, Q 14 secondary; load coil 3.5 nH, Q 11.5;
* next stage a mixer input model. Architecture section 4 gives the self-resonances and the mixer's parts.

* ---------------------------------------------------------------------------------------------------------
* xfmr: the 1:2.5 input transformer, secondary in antiphase.
* ports: P (primary hot end = RFIN), S (secondary hot end = M1's source), G0 (both cold ends, ground)
* A positive step at P drives S negative: T = k n = 0.8 x 2.5 = 2, so Vs = -2 Vp and Vgs = 3 Vp (Gm = 3 gm).
* xfmr_rsec_scale scales the secondary's series R (1: the Q 14 value). Only a recorded run sets it: the gm bench
* at DC sees it as the secondary's DC resistance, whose Id x R lifts M1's source (design review R-11: the trim
* relies on it, so production trims with the real transformer attached; runs/crossings.md part 7).
.param xfmr_rsec_scale=1
.subckt xfmr P S G0 lp=2.5n
* Lp 2.5 nH: the match's main knob (architecture 5: 2-3.5 nH); with C_C 1 pF and C_M 0.5 pF it puts
*   Zin near 40 ohm at 2.44 GHz with gm 3.33 mS (ideal-bias sweep, doc/design.md).
.param lsec={6.25*lp}
* series R for Q 9 at 2.44 GHz: R = 2 pi f L / 9 (4.26 ohm at 2.5 nH)
.param rpri={6.2831853*2.44e9*lp/9}
* series R for Q 14 at 2.44 GHz: R = 2 pi f Ls / 14 (17.1 ohm at 15.6 nH); it also drops Id x R at DC (DR-1)
.param rsec={xfmr_rsec_scale*6.2831853*2.44e9*lsec/14}
* winding capacitance: each winding alone resonates at 10 GHz, C = 1/((2 pi 10 GHz)^2 L)
.param cpri={1/(6.2831853e10*6.2831853e10*lp)}
.param csec={1/(6.2831853e10*6.2831853e10*lsec)}
lpri P np {lp}
rpri np G0 {rpri}
cpri P G0 {cpri}
* the dot of lsec is at its grounded end: antiphase against the primary, whose dot is at P
lsec G0 ns {lsec}
rsec ns S {rsec}
csec S G0 {csec}
kpr lpri lsec 0.8
.ends xfmr

* ---------------------------------------------------------------------------------------------------------
* lcoil: the 3.5 nH load coil from the core rail to the drain.
* ports: A (rail side, VDDC), B (drain side, OUT)
.subckt lcoil A B
* series R for Q 11.5 at 2.44 GHz: 2 pi 2.44 GHz 3.5 nH / 11.5 = 4.67 ohm (617 ohm in parallel at resonance)
lload A nb 3.5n
rload nb B 4.67
* winding capacitance for self-resonance at 15 GHz: 1/((2 pi 15 GHz)^2 3.5 nH) = 32 fF
cload A B 32f
.ends lcoil

* ---------------------------------------------------------------------------------------------------------
* mixer: the input of the next stage, the switch gates of a voltage-mode passive mixer.
* ports: IN (OUT of the LNA), G0 (ground)
.subckt mixer IN G0
* 10 pF DC block: the 10 kohm draws no DC from OUT, so I(VDDC) is M1's alone (DR-6); 6.5 ohm at 2.44 GHz
cblk IN nm 10p
* 100 fF of switch gates in parallel with 10 kohm of loss; the resistor is noisy, as the mixer's is
cmix nm G0 100f
rmix nm G0 10k
.ends mixer
