* Matched quad: input-referred offset of the pairs A-B and C-D.
*
* The offset of a pair is the difference of its two gate voltages at equal drain currents.
* Each device is diode-connected (a 0 V source ties its gate to its drain) and forced with
* the same ideal current `id`; its source and its well or substrate sit on the rail (0 V
* for NMOS, vdd for PMOS).  So both devices of a pair carry exactly id at the same
* Vds = Vgs, and
*     offset_ab = V(GA) - V(GB),   offset_cd = V(GC) - V(GD)
* is the gate-voltage difference that would balance the pair (signed, in V).
*
* Two modes, chosen by mc_runs (from setup.spice):
*   mc_runs = 0 (nominal; use a plain corner section, e.g. tt), for each temperature:
*     RES temp=T off_ab= off_cd=              nominal offsets (~0 pre-layout; post-layout the
*                                             wiring's resistance shows here)
*     RES temp=T vgs_a= .. vgs_d= id_a= .. id_d=   |Vgs| and the drain current each device carries
*     RES temp=T gm_id_a= .. gm_id_d= vov_a= .. vov_d=   gm/Id of each device (1 A ac into each
*                                             diode gives 1/(gm+gds) ~ 1/gm) and vov = 2/(gm/Id),
*                                             the square-law overdrive that gm/Id implies
*   mc_runs > 0 (mismatch; use a *_mm section, e.g. tt_mm), for each sample k and temperature:
*     RES temp=T k=K seed=S off_ab= off_cd=
*     Sample k uses seed seed_base + k and nothing else: `setseed`, then `mc_source`
*     (re-expand the deck, drawing new AGAUSS values), then the temperatures, all in this one
*     process.  One draw serves every temperature, so a sample is the same pair of devices
*     at each temperature; it is reproduced by its seed alone (seed_base=S, mc_runs=1).
*     Do NOT add `.option seed=`: it re-seeds on every mc_source and makes all samples equal.
*
* Parameters from setup.spice (see setup_example.spice): vdd id polarity (+1 NMOS, -1 PMOS)
* mc_runs seed_base, subckt bench_dut GA GB GC GD DA DB DC DD SRC RAIL, the .lib line, `set temps`.
* By hand: cp setup_example.spice setup.spice; cp $PDK_ROOT/sky130A/libs.tech/combined/spinit .spiceinit;
*          ngspice -b offset.spice
.include "setup.spice"

.param vrail={(1-polarity)*vdd/2}
* The sources (SRC) and the well or substrate (RAIL) on the rail, by two sources, so a cell
* whose devices' sources are not wired to its source pin cannot borrow the rail's.
VSRC src 0 DC {vrail}
VRAIL rail 0 DC {vrail}
* Diode connections: 0 V from each gate to its drain.  They also sense the drain current.
VTA ga da DC 0
VTB gb db DC 0
VTC gc dc DC 0
VTD gd dd DC 0
* The same ideal current into each diode (NMOS) or out of it (PMOS).  Ideal, so the drain
* currents are equal whatever the gate voltages come to: the offset is the devices' alone.
IFA 0 ga DC {polarity*id} AC 0
IFB 0 gb DC {polarity*id} AC 0
IFC 0 gc DC {polarity*id} AC 0
IFD 0 gd DC {polarity*id} AC 0
XDUT ga gb gc gd da db dc dd src rail bench_dut

.control
set num_threads=1
if mc_runs > 0
  let k = 0
  while k < mc_runs
    let seed = seed_base + k
    setseed $&seed
    mc_source
    * mc_source resets the options, temp included: set it after, not before.
    foreach t $temps
      option temp=$t
      op
      let off_ab = v(ga) - v(gb)
      let off_cd = v(gc) - v(gd)
      echo "RES temp=$t k=$&k seed=$&seed off_ab=$&off_ab off_cd=$&off_cd"
    end
    let k = k + 1
  end
else
  foreach t $temps
    option temp=$t
    op
    let off_ab = v(ga) - v(gb)
    let off_cd = v(gc) - v(gd)
    echo "RES temp=$t off_ab=$&off_ab off_cd=$&off_cd"
    let vgs_a = abs(v(ga) - v(src))
    let vgs_b = abs(v(gb) - v(src))
    let vgs_c = abs(v(gc) - v(src))
    let vgs_d = abs(v(gd) - v(src))
    * i(vtX) flows from the gate node to the drain: +id for NMOS, -id for PMOS.
    let id_a = polarity*i(vta)
    let id_b = polarity*i(vtb)
    let id_c = polarity*i(vtc)
    let id_d = polarity*i(vtd)
    echo "RES temp=$t vgs_a=$&vgs_a vgs_b=$&vgs_b vgs_c=$&vgs_c vgs_d=$&vgs_d id_a=$&id_a id_b=$&id_b id_c=$&id_c id_d=$&id_d"
    * 1 A ac into each diode at 1 Hz (capacitances negligible): v = 1/(gm + gds) ~ 1/gm.
    * All four at once: the diodes share only the sources, held by an ideal source (or, post-
    * layout, through ohms of wiring against the ~100 kohm of 1/gm).
    alter @ifa[acmag]=1
    alter @ifb[acmag]=1
    alter @ifc[acmag]=1
    alter @ifd[acmag]=1
    ac lin 1 1 1
    let gm_id_a = 1/(mag(v(ga))*id)
    let gm_id_b = 1/(mag(v(gb))*id)
    let gm_id_c = 1/(mag(v(gc))*id)
    let gm_id_d = 1/(mag(v(gd))*id)
    let vov_a = 2/gm_id_a
    let vov_b = 2/gm_id_b
    let vov_c = 2/gm_id_c
    let vov_d = 2/gm_id_d
    echo "RES temp=$t gm_id_a=$&gm_id_a gm_id_b=$&gm_id_b gm_id_c=$&gm_id_c gm_id_d=$&gm_id_d vov_a=$&vov_a vov_b=$&vov_b vov_c=$&vov_c vov_d=$&vov_d"
    alter @ifa[acmag]=0
    alter @ifb[acmag]=0
    alter @ifc[acmag]=0
    alter @ifd[acmag]=0
  end
end
.endc
.end
