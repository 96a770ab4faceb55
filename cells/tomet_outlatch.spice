* ============================================================================
* tomet_outlatch.spice    sense stage, bit latch and output buffer
* ============================================================================

.subckt tomet_outlatch A B EVA BIT VDD VSS

* ---- sense enable delay ----
* A near-threshold NMOS beside each long one makes the delay follow the
* core's corner.
XP1    delay1   EVA      VDD      VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1   ; quick reset when EVA falls
XN1    delay1   EVA      VSS      VSS  sg13_lv_nmos  w=0.15u  l=2.50u  ng=1   ; long channel, bulk of the delay
XL1    limit1   VDD      EVA      VSS  sg13_lv_nmos  w=0.50u  l=0.13u  ng=1   ; passes EVA less one threshold
XS1    delay1   limit1   VSS      VSS  sg13_lv_nmos  w=0.15u  l=1.10u  ng=1   ; near-threshold share, corner tracking
XP2    delay2   delay1   VDD      VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1
XN2    delay2   delay1   VSS      VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1   ; minimum, little crowbar on the slow edge
XP3    delay3   delay2   VDD      VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1   ; quick reset when EVA falls
XN3    delay3   delay2   VSS      VSS  sg13_lv_nmos  w=0.15u  l=2.50u  ng=1   ; long channel, bulk of the delay
XL3    limit3   VDD      delay2   VSS  sg13_lv_nmos  w=0.50u  l=0.13u  ng=1   ; passes delay2 less one threshold
XS3    delay3   limit3   VSS      VSS  sg13_lv_nmos  w=0.15u  l=1.10u  ng=1   ; near-threshold share, corner tracking
XP4    sae      delay3   VDD      VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1   ; skewed high, trips early on the slow edge
XN4    sae      delay3   VSS      VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1   ; minimum, limits crowbar

* ---- StrongARM sense stage ----
XTAIL  tail     sae      VSS      VSS  sg13_lv_nmos  w=1.00u  l=0.13u  ng=1   ; twice the input pair, small drop
XINA   drain_a  A        tail     VSS  sg13_lv_nmos  w=0.50u  l=0.13u  ng=1   ; input load under 3 fF with XPINA
XINB   drain_b  B        tail     VSS  sg13_lv_nmos  w=0.50u  l=0.13u  ng=1   ; input load under 3 fF with XPINB
XLNA   setb     resetb   drain_a  VSS  sg13_lv_nmos  w=0.50u  l=0.13u  ng=1   ; regeneration, matches input pair
XLNB   resetb   setb     drain_b  VSS  sg13_lv_nmos  w=0.50u  l=0.13u  ng=1   ; regeneration, matches input pair
XLPA   setb     resetb   VDD      VDD  sg13_lv_pmos  w=0.50u  l=0.13u  ng=1   ; restores the losing output
XLPB   resetb   setb     VDD      VDD  sg13_lv_pmos  w=0.50u  l=0.13u  ng=1   ; restores the losing output
XRSA   setb     sae      VDD      VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1   ; reset has the whole pre-charge phase
XRSB   resetb   sae      VDD      VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1   ; reset has the whole pre-charge phase
XRDA   drain_a  sae      VDD      VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1   ; reset has the whole pre-charge phase
XRDB   drain_b  sae      VDD      VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1   ; reset has the whole pre-charge phase

* ---- low common-mode path ----
* The PMOS pair senses inputs below the NMOS threshold, and its current is
* cut once either output has fallen.
XPTAIL ptail    decided  VDD      VDD  sg13_lv_pmos  w=0.15u  l=1.00u  ng=1   ; a few uA, below the leg current
XPINA  drain_a  A        ptail    VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1   ; senses near ground, small gate load
XPINB  drain_b  B        ptail    VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1   ; senses near ground, small gate load
XLEGA  drain_a  VDD      tail     VSS  sg13_lv_nmos  w=0.15u  l=1.00u  ng=1   ; outruns the injection, weak beside XINA
XLEGB  drain_b  VDD      tail     VSS  sg13_lv_nmos  w=0.15u  l=1.00u  ng=1   ; outruns the injection, weak beside XINB

* ---- decision detect ----
XDP1   decided  setb     VDD      VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1   ; drives one small gate
XDP2   decided  resetb   VDD      VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1   ; drives one small gate
XDN1   decided  setb     dstack   VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1   ; drives one small gate
XDN2   dstack   resetb   VSS      VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1   ; drives one small gate

* ---- set-reset latch ----
* setb and resetb drive the bottom of each stack, so their load does not
* depend on the bit held.
XQP1   q        setb     VDD      VDD  sg13_lv_pmos  w=0.80u  l=0.13u  ng=1   ; fast set
XQP2   q        qb       VDD      VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1   ; hold only
XQN1   q        qb       qstack   VSS  sg13_lv_nmos  w=0.60u  l=0.13u  ng=1   ; stack of two
XQN2   qstack   setb     VSS      VSS  sg13_lv_nmos  w=0.60u  l=0.13u  ng=1   ; stack of two
XBP1   qb       resetb   VDD      VDD  sg13_lv_pmos  w=0.80u  l=0.13u  ng=1   ; fast reset
XBP2   qb       q        VDD      VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1   ; hold only
XBN1   qb       q        qbstack  VSS  sg13_lv_nmos  w=0.60u  l=0.13u  ng=1   ; stack of two
XBN2   qbstack  resetb   VSS      VSS  sg13_lv_nmos  w=0.60u  l=0.13u  ng=1   ; stack of two

* ---- clear of the held bit ----
* For a pulse after EVA rises, once the flip-flop has sampled BIT and well
* before SAE fires, q is pulled low and qb high, so every decision meets
* the same latch state and no bit depends on the one before.
XCI1   clr1     EVA      VSS      VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1   ; minimum, small load on EVA
XCP1   clr1     EVA      VDD      VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1   ; minimum, small load on EVA
XCI2   clr2     clr1     VSS      VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1   ; quick reset when EVA falls
XCP2   clr2     clr1     VDD      VDD  sg13_lv_pmos  w=0.15u  l=0.60u  ng=1   ; long channel sets the pulse width
XCI3   clrb     clr2     VSS      VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1   ; ends the pulse
XCP3   clrb     clr2     VDD      VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1   ; minimum
XWP1   clrwb    EVA      VDD      VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1   ; NAND of EVA and clrb, active-low pulse
XWP2   clrwb    clrb     VDD      VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1   ; NAND of EVA and clrb, active-low pulse
XWN1   clrwb    EVA      clrwmid  VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1   ; NAND of EVA and clrb, active-low pulse
XWN2   clrwmid  clrb     VSS      VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1   ; on in pre-charge, so clrwmid is held
XCL1   q        EVA      clrmid   VSS  sg13_lv_nmos  w=0.60u  l=0.13u  ng=1   ; pulls q low, outruns the 0.3u hold PMOS
XCL2   clrmid   clrb     VSS      VSS  sg13_lv_nmos  w=0.60u  l=0.13u  ng=1   ; on in pre-charge, so clrmid is held
XCU    qb       clrwb    VDD      VDD  sg13_lv_pmos  w=0.80u  l=0.13u  ng=1   ; pulls qb high against its NMOS stack
XCLD   qb       VSS      VSS      VSS  sg13_lv_nmos  w=0.60u  l=0.13u  ng=1   ; off, matches XCL1's junction on q
XCUD   q        VDD      VDD      VDD  sg13_lv_pmos  w=0.80u  l=0.13u  ng=1   ; off, matches XCU's junction on qb

* ---- output buffer ----
* BIT is a second copy of the q gate, one gate after setb.
XOP1   BIT      setb     VDD      VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1   ; flip-flop D and 5 fF wire
XOP2   BIT      qb       VDD      VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1   ; flip-flop D and 5 fF wire
XON1   BIT      qb       ostack   VSS  sg13_lv_nmos  w=0.80u  l=0.13u  ng=1   ; stack of two, same fall as rise
XON2   ostack   setb     VSS      VSS  sg13_lv_nmos  w=0.80u  l=0.13u  ng=1   ; stack of two, same fall as rise

* ---- resetb load balance ----
XDMN   VSS      resetb   VSS      VSS  sg13_lv_nmos  w=0.80u  l=0.13u  ng=1   ; matches XON2
XDMP   VDD      resetb   VDD      VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1   ; matches XOP1

* ---- wire estimate ----
CW1    delay1   VSS  1f
CW2    delay2   VSS  1f
CW3    delay3   VSS  1f
CW4    limit1   VSS  1f
CW5    limit3   VSS  1f
CW6    sae      VSS  2f
CW7    tail     VSS  1f
CW8    drain_a  VSS  1f
CW9    drain_b  VSS  1f
CW10   setb     VSS  1f
CW11   resetb   VSS  1f
CW12   ptail    VSS  1f
CW13   decided  VSS  1f
CW14   q        VSS  1f
CW15   qb       VSS  1f
CW16   clr1     VSS  1f
CW17   clr2     VSS  1f
CW18   clrb     VSS  1f
CW19   clrwb    VSS  1f

.ends tomet_outlatch
