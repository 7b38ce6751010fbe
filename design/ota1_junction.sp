* ota1_junction: junction charge of OTA1's input well in the clock period after a DAC step
.include cells/sgm_ota1.spice
.include cells/sgm_vcmi.spice
.include benches/ota1_loads.inc

* Set the step's input and DAC level
* lev puts VIN at VCM + lev x 0.225 V (-6 dBFS of the 0.45 V full scale), and dac the
* DAC level at VCM + dac x 0.45 V (VREFN 0.15 V at -1, VREFP 1.05 V at 1). The control
* block runs lev -1, 0, 1 at each level.
.param vfs=0.45 vamp=0.225 lev=1 dac=-1
.param vin={vcm+lev*vamp} vref={vcm+dac*vfs}

* Set the edge and the clock
* The edge is the design's DAC edge (dac_edge in design/dsm.tcl); design/ota1_kick.sp
* runs the 2 ns edge of an ideal switch.
.param tedge=100n tstep=1u tclk=3.90625u
.csparam tstep={tstep} tclk={tclk} tedge={tedge}

* Bound the signal-dependent charge
* Half an LSB of Cs1 x FS at the 72 dB goal, bits = (72 - 1.76)/6.02 (design review R14).
.param sndr_goal_db=72
.csparam qbound={2**(-((sndr_goal_db-1.76)/6.02+1))*cs1*vfs}

* Keep gmin off the junction currents
* BSIM4 puts gmin across each junction, times m. The default 1e-12 S over the 48 fingers
* of an earlier pair carried 7 pA at 0.14 V, twice the diode's own current at tt, and
* 1e-15 S still outweighs the diode's 7 fA at the cold corners.
.option gmin=1e-18
vdd vdd 0 {vdd}

* VCMI from the replica, on its own supply and bias
vddv vddv 0 {vdd}
ibv ibv 0 {ibias}
xvcmi vcmi ibv vddv 0 sgm_vcmi

* Amplifier
ib ibias 0 {ibias}
xdut inp inn out ibias vdd 0 sgm_ota1
vinp inp vcmi 0

* Integrator in phi2, Cs1 bottom plate on the DAC node
ccf out inn {cf1}
ccs inn bp {cs1}
ccpin inn 0 {cpin}
ccpout out 0 {cpout}
vbp bp 0 pwl 0 {vin} {tstep} {vin} {tstep+tedge} {vref} {tstep+tclk} {vref}

* Hold OUT at VCM at DC through a choke
* The choke keeps its operating-point current in the transient, so it goes on taking the
* static junction current off INN, and OUT moves only by the step and the charge above it.
* 1e8 H, not 1e12 H: with the nA junction current of the hot corners, 1e12 H rounds INN to
* steps of 0.1 mV and more in each time step, and OUT wanders by 0.1 V with no input.
rsv out osv 1e9
csv osv 0 1
esv sv vcmi vol='0.2*tanh(5000*(v(osv)-vcm))'
lsv sv inn 1e8

.control
set num_threads=1

* Name the devices whose bulk is INN
* The schematic's pair device on INN is xmp1. design/corners.tcl -cell puts here every
* transistor of the given netlist whose bulk is INN (the extracted cell's x1, x2, ...), so
* the junction current below is the sum of their junctions.
set jdevs = ( xmp1 )

* Keep the times as variables
* Vectors belong to the current plot and are gone after the first analysis. The time step
* is a twentieth of the edge; 1 ns gives the same charges as 5 ns to 0.1 %.
let tend = tstep + tclk
let tmax = tedge/20
set tstep = $&tstep
set tclk = $&tclk
set tend = $&tend
set tmax = $&tmax

* Find the static junction current and its charge per clock period
* ibs and ibd are the source and drain junction currents of every finger on INN (m times
* for a device with m fingers), positive when they flow out of the well contact onto INN;
* at the operating point their sum equals the current the choke takes off INN.
op
let ij = 0
foreach d $jdevs
    let ij = ij + @m.xdut.{$d}.msky130_fd_pr__pfet_01v8[ibs] + @m.xdut.{$d}.msky130_fd_pr__pfet_01v8[ibd]
end
let ij_pa = ij*1e12
let fwd = v(xdut.tail) - v(inn)
let qs_fc = ij*$tclk*1e15
let qbound_fc = qbound*1e15
set qs_fc = $&qs_fc
echo "vbs_fwd_static_v = $&fwd"
echo "ij_static_pa = $&ij_pa"
echo "q_j_static_fc = $&qs_fc"
echo "dq_j_bound_fc = $&qbound_fc"

* Step to each DAC level from each input
set dacs = ( -1 1 )
set dacnames = ( refn refp )
set levs = ( -1 0 1 )
set levnames = ( lo mid hi )
set dqmin = 1
set dqmax = -1
foreach i 1 2
    foreach k 1 2 3
        set case = "$dacnames[$i]_$levnames[$k]"
        alterparam dac = $dacs[$i]
        alterparam lev = $levs[$k]
        reset

        * Save the junction currents again, as reset drops the save list
        save v(xdut.tail) v(inn) v(out)
        foreach d $jdevs
            save @m.xdut.{$d}.msky130_fd_pr__pfet_01v8[ibs] @m.xdut.{$d}.msky130_fd_pr__pfet_01v8[ibd]
        end
        tran $tmax $tend 0 $tmax

        * Fail on a transient that stopped early
        let tlast = time[length(time)-1]
        if tlast < $tend*0.999
            echo "error: the transient for $case stopped at $&tlast s"
        end

        * Measure the peak forward bias and the junction charge over the period
        let ij_fa = 0*v(inn)
        foreach d $jdevs
            let ij_fa = ij_fa + (@m.xdut.{$d}.msky130_fd_pr__pfet_01v8[ibs] + @m.xdut.{$d}.msky130_fd_pr__pfet_01v8[ibd])*1e15
        end
        let fwd = v(xdut.tail) - v(inn)
        meas tran vbs_pk_{$case}_v max fwd from=$tstep to=$tend
        meas tran q_j_{$case}_fc integ ij_fa from=$tstep to=$tend
        let dq_fc = q_j_{$case}_fc - $qs_fc
        echo "dq_j_{$case}_fc = $&dq_fc"
        if dq_fc < $dqmin
            set dqmin = $&dq_fc
        end
        if dq_fc > $dqmax
            set dqmax = $&dq_fc
        end
    end
end

* Span the signal-dependent charge over the six cases
let span = $dqmax - $dqmin
echo "dq_j_span_fc = $&span"
.endc
.end
