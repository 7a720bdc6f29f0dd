source [file join [file dirname [info script]] setup.tcl]

set library [file join [file dirname $tests_dir] liberty typical]
set levels [dict create middle 0.5 low 0.2 high 0.8 derate 1.0]

proc ps {seconds} {
    return [format %.3f [expr {$seconds * 1e12}]]
}

# Two-point table whose four corners all differ, times in ns and loads in pF
proc small_setup {delays transitions} {
    set index_1 {0.01 0.1}
    set index_2 {0.01 0.1}
    return [dict create cell test edge rise \
        delay [dict create index_1 $index_1 index_2 $index_2 values $delays] \
        transition [dict create index_1 $index_1 index_2 $index_2 values $transitions]]
}

# A prepared stage on made-up tables, with every key evaluate reads.
proc made_up_stage {setup pi args} {
    return [dict merge $setup [dict create net n design d driver d1:X pi $pi fits {} ranges {} \
        levels $::levels model awe source thevenin form pi corner typical holders {} network {} related A pin X \
        input_edge rise when {} sdf_cond {} instance d1 loads {}] $args]
}

# A linear output current, I0 at the start of the edge falling to nothing at its end.
proc linear_current {amps} {
    set curve {}
    for {set k 0} {$k <= 200} {incr k} {
        set x [expr {$k / 200.0}]
        lappend curve [list $x [expr {$amps * (1.0 - $x)}]]
    }
    return [dict create vdd 1.8 curve $curve]
}

proc run_deck {name text names} {
    set runs [jadel::spice::run_decks [list [dict create name stage_test/$name text $text]]]
    return [jadel::spice::values [dict get $runs stage_test/$name log] $names]
}

# Pi model

test stage-1 {the pi model of C1 20 fF, R 500 ohm, C2 80 fF from its admittance moments} -body {
    set pi [jadel::stage::pi_model 100.0 -3.2e6 1.28e11]
    lmap key {c1 r c2} {format %.6g [dict get $pi $key]}
} -result {20 500 80}

test stage-2 {a net with no resistance gives a pi of one capacitor} -body {
    jadel::stage::pi_model 42.0 0.0 0.0
} -result {c1 42.0 r 0.0 c2 0.0}

test stage-3 {a net with no capacitance fails} -body {
    jadel::stage::pi_model 0.0 0.0 0.0
} -returnCodes error -result {jadel: stage: the net has no capacitance at its driver}

# Waveforms

test stage-4 {the closed-form crossing behind one pole agrees with the ramp response, inside and after the ramp} -body {
    set fit [jadel::stage::single_pole 20e-12]
    set result {}
    foreach level {0.2 0.5 0.8} {
        set time [jadel::stage::pole_crossing 20e-12 40e-12 $level]
        lappend result [format %.9f [jadel::reduce::ramp_response $fit 40e-12 $time]]
    }
    set result
} -result {0.200000000 0.500000000 0.800000000}

test stage-5 {the cascade of two fits is their product at a point that is no pole} -body {
    set first [dict create poles {-1e10 -4e10} residues {-0.333e10 1.333e10}]
    set second [dict create poles {-2e10 -9e10} residues {3e10 -1e10}]
    set product [jadel::stage::cascade $first $second]
    set s -3e10
    set expected [expr {[jadel::stage::transfer $first $s] * [jadel::stage::transfer $second $s]}]
    expr {abs([jadel::stage::transfer $product $s] - $expected) <= 1e-9 * abs($expected)}
} -result 1

test stage-6 {a cascade with a pole shared by both fits stays finite} -body {
    set one [dict create poles {-1e10} residues {1e10}]
    set product [jadel::stage::cascade $one $one]
    set waveform [dict create fit $product t0 0.0 dt 20e-12]
    # A double pole at 100 ps integrates a step to t - 2 tau + (t + 2 tau) exp(-t / tau).
    set integral {{t} {expr {$t - 200e-12 + ($t + 200e-12) * exp(-$t / 100e-12)}}}
    set expected [expr {([apply $integral 300e-12] - [apply $integral 280e-12]) / 20e-12}]
    expr {abs([jadel::stage::value $waveform 300e-12] - $expected) < 1e-6}
} -result 1

test stage-7 {the source fitted on a lumped load gives the table's delay and slew back} -body {
    set source [jadel::stage::ramp_for 800.0 40e-15 90e-12 70e-12 $levels]
    set waveform [dict merge $source [dict create fit [jadel::stage::single_pole 32e-12]]]
    lmap value [lrange [jadel::stage::measure $waveform $levels] 0 1] {ps $value}
} -result {90.000 70.000}

# Thevenin driver against a second simulation

test stage-8 {driver pin waveform of a ramp behind rd into a pi model, against ngspice} -body {
    set pi [dict create c1 20.0 r 500.0 c2 80.0]
    lassign [jadel::stage::pi_response $pi 400.0] pin far
    set waveform [dict create fit $pin t0 10e-12 dt 30e-12]
    set deck [join {
        "* stage test: ramp behind rd into a pi"
        "vth src 0 pwl(0 0 10p 0 40p 1)"
        "rd src pin 400"
        "c1 pin 0 20f"
        "r pin far 500"
        "c2 far 0 80f"
        ".measure tran at60 find v(pin) at=60p"
        ".measure tran half when v(pin)=0.5 rise=1"
        ".measure tran farhalf when v(far)=0.5 rise=1"
        ".tran 0.01p 600p 0 0.01p"
        ".end"
    } \n]
    set values [run_deck thevenin $deck {at60 half farhalf}]
    list [expr {abs([jadel::stage::value $waveform 60e-12] - [dict get $values at60]) < 1e-4}] \
        [expr {abs([jadel::stage::crossing $waveform 0.5] - [dict get $values half]) < 0.02e-12}] \
        [expr {abs([jadel::stage::crossing [dict replace $waveform fit $far] 0.5] - [dict get $values farhalf]) < 0.02e-12}]
} -result {1 1 1}

# The sink's poles and residues are built in ngspice as one capacitor and
# conductance per pole, fed by a current of residue times the driver pin voltage.
test stage-9 {sink response to the driver pin waveform, against ngspice built from the same poles} -body {
    set pi [dict create c1 20.0 r 500.0 c2 80.0]
    lassign [jadel::stage::pi_response $pi 400.0] pin far
    set tau1 15e-12
    set tau2 60e-12
    set p1 [expr {-1.0 / $tau1}]
    set p2 [expr {-1.0 / $tau2}]
    set sink [dict create poles [list $p1 $p2] residues [list \
        [expr {1.0 / ($tau1 * $tau2 * ($p1 - $p2))}] [expr {1.0 / ($tau1 * $tau2 * ($p2 - $p1))}]]]
    set waveform [dict create fit [jadel::stage::cascade $pin $sink] t0 10e-12 dt 30e-12]
    set lines [list "* stage test: sink poles" "vth src 0 pwl(0 0 10p 0 40p 1)" "rd src pin 400" \
        "c1 pin 0 20f" "r pin far 500" "c2 far 0 80f"]
    set k 0
    foreach pole [dict get $sink poles] residue [dict get $sink residues] {
        incr k
        lappend lines [format "g%d 0 x%d pin 0 %.12g" $k $k [expr {$residue * 1e-12}]] \
            [format "cx%d x%d 0 1p" $k $k] [format "rx%d x%d 0 %.12g" $k $k [expr {1.0 / (-$pole * 1e-12)}]]
    }
    lappend lines "bsum out 0 v=v(x1)+v(x2)" "rout out 0 1meg" \
        ".measure tran half when v(out)=0.5 rise=1" ".measure tran low when v(out)=0.2 rise=1" \
        ".measure tran high when v(out)=0.8 rise=1" ".tran 0.01p 1n 0 0.01p" ".end"
    set values [run_deck poles [join $lines \n] {half low high}]
    lassign [jadel::stage::measure $waveform $levels] middle slew
    list [expr {abs($middle - [dict get $values half]) < 0.02e-12}] \
        [expr {abs($slew - ([dict get $values high] - [dict get $values low])) < 0.04e-12}]
} -result {1 1}

# Current-source driver

test stage-27 {a constant current charges a load to x at C x VDD / I} -body {
    set curve {}
    for {set k 0} {$k <= 200} {incr k} {
        lappend curve [list [expr {$k / 200.0}] 1e-4]
    }
    set integral [jadel::stage::charge_integral [dict create vdd 1.8 curve $curve]]
    format %.6g [jadel::stage::interpolate [dict get $integral x] [dict get $integral f] 0.5]
} -result 9000

test stage-28 {the gate's time inverts its integral} -body {
    set u [jadel::stage::gate_time 30e-12 50e-12]
    format %.9f [expr {($u - 30e-12 * (1.0 - exp(-$u / 30e-12))) / 50e-12}]
} -result 1.000000000

test stage-29 {the gate fitted on a lumped load gives the table's delay and slew back} -body {
    set integral [jadel::stage::charge_integral [linear_current 2e-3]]
    set source [jadel::stage::gate_fit $integral 40e-15 150e-12 90e-12 $levels]
    set samples [jadel::stage::simulate {c1 40.0 r 0.0 c2 0.0} $integral $source {} 0.1e-12]
    list [lmap value [lrange [jadel::stage::sample_measure $samples 1 $levels] 0 1] {format %.2f [expr {$value * 1e12}]}] \
        [dict get $source scale]
} -result {{150.00 90.00} 1.0}

# With the gate fully open at once, 40 fF on 0.2 mA falling linearly to nothing
# goes from 20% to 80% in C VDD / I0 ln 4 = 499.1 ps.
test stage-30 {a table slew just above what the current allows needs no scale, one just below scales it} -body {
    set integral [jadel::stage::charge_integral [linear_current 2e-4]]
    set allowed [expr {40e-15 * 1.8 / 2e-4 * log(4.0)}]
    set result {}
    foreach slew [list [expr {$allowed * 1.001}] [expr {$allowed * 0.999}]] {
        lappend result [format %.4f [dict get [jadel::stage::gate_fit $integral 40e-15 600e-12 $slew $levels] scale]]
    }
    set result
} -result {1.0000 1.0010}

# ngspice builds the same gated current as a behavioural source on the pi model,
# and the sink from the same poles, one capacitor and conductance each.
test stage-31 {the gated current into a pi model and a sink's poles, against ngspice} -body {
    set integral [jadel::stage::charge_integral [linear_current 2e-4]]
    set source [dict create t0 20e-12 tau 40e-12 scale 1.0]
    set tau1 15e-12
    set tau2 60e-12
    set p1 [expr {-1.0 / $tau1}]
    set p2 [expr {-1.0 / $tau2}]
    set sink [dict create poles [list $p1 $p2] residues [list \
        [expr {1.0 / ($tau1 * $tau2 * ($p1 - $p2))}] [expr {1.0 / ($tau1 * $tau2 * ($p2 - $p1))}]]]
    set samples [jadel::stage::simulate {c1 20.0 r 500.0 c2 80.0} $integral $source [dict create r1:A $sink] 0.05e-12]
    set lines [list "* stage test: gated current" \
        "bdrv 0 pin i=(time>20p ? (1-exp(-(time-20p)/40p)) : 0)*2e-4*(1-v(pin)/1.8)" \
        "c1 pin 0 20f" "r pin far 500" "c2 far 0 80f" "rdc pin 0 1e12"]
    set k 0
    foreach pole [dict get $sink poles] residue [dict get $sink residues] {
        incr k
        lappend lines [format "g%d 0 x%d pin 0 %.12g" $k $k [expr {$residue * 1e-12 / 1.8}]] \
            [format "cx%d x%d 0 1p" $k $k] [format "rx%d x%d 0 %.12g" $k $k [expr {1.0 / (-$pole * 1e-12)}]]
    }
    lappend lines "bsum out 0 v=v(x1)+v(x2)" "rout out 0 1meg" \
        ".measure tran pin50 when v(pin)=0.9 rise=1" ".measure tran pin20 when v(pin)=0.36 rise=1" \
        ".measure tran pin80 when v(pin)=1.44 rise=1" ".measure tran out50 when v(out)=0.5 rise=1" \
        ".measure tran out20 when v(out)=0.2 rise=1" ".measure tran out80 when v(out)=0.8 rise=1" \
        ".tran 0.01p 3n 0 0.05p" ".end"
    set values [run_deck current [join $lines \n] {pin50 pin20 pin80 out50 out20 out80}]
    lassign [jadel::stage::sample_measure $samples 1 $levels] pin pin_slew
    lassign [jadel::stage::sample_measure $samples 3 $levels] out out_slew
    list [expr {abs($pin - [dict get $values pin50]) < 0.2e-12}] \
        [expr {abs($pin_slew - ([dict get $values pin80] - [dict get $values pin20])) < 0.3e-12}] \
        [expr {abs($out - [dict get $values out50]) < 0.2e-12}] \
        [expr {abs($out_slew - ([dict get $values out80] - [dict get $values out20])) < 0.3e-12}]
} -result {1 1 1 1}

# Two nets coupled by 30 fF: d1 drives a through 400 ohm to r1:A, and h holds
# b low through 200 ohm behind a current of 1 mA/V above ground and 2 mA/V below.
test stage-33 {a coupled pair with a held neighbour, integrated as a network, against ngspice} -body {
    set parasitics [dict create design pair nets [dict create \
        a [dict create pins {{node d1:X direction O cell c} {node r1:A direction I cell c}} nodes {} \
            caps {{d1:X 10.0} {a:1 20.0} {r1:A 10.0}} couplings {{a:1 b:1 30.0}} resistors {{d1:X a:1 200} {a:1 r1:A 200}}] \
        b [dict create pins {{node h:Y direction O cell c} {node r2:A direction I cell c}} nodes {} \
            caps {{b:1 20.0} {r2:A 5.0}} couplings {{b:1 a:1 30.0}} resistors {{h:Y b:1 100} {b:1 r2:A 100}}]]]
    set network [jadel::rcnet::network $parasitics a]
    set sweep {}
    for {set k 0} {$k <= 200} {incr k} {
        set v [expr {-0.9 + 2.7 * $k / 200.0}]
        lappend sweep $v [expr {$v > 0 ? -1e-3 * $v : -2e-3 * $v}]
    }
    set setup [small_setup {{0.05 0.20} {0.08 0.26}} {{0.03 0.25} {0.06 0.30}}]
    set prepared [made_up_stage $setup {c1 40.0 r 0.0 c2 0.0} network $network \
        holders [dict create h:Y [dict create sweep $sweep]] fits {r1:A {}} edge rise]
    set integral [jadel::stage::charge_integral [linear_current 2e-3]]
    set source [dict create t0 20e-12 tau 40e-12 scale 1.0]
    set samples [jadel::stage::network_simulate $prepared $integral $source 0.05e-12]
    set lines [list "* stage test: coupled pair" \
        "bdrv 0 d1x i=(time>20p ? (1-exp(-(time-20p)/40p)) : 0)*2e-3*(1-v(d1x)/1.8)" \
        "c1 d1x 0 10f" "r1 d1x a1 200" "c2 a1 0 20f" "r2 a1 r1a 200" "c3 r1a 0 10f" "cc a1 b1 30f" \
        "bhold 0 hy i=(v(hy) > 0 ? -1e-3*v(hy) : -2e-3*v(hy))" "r4 hy b1 100" "c4 b1 0 20f" \
        "r5 b1 r2a 100" "c5 r2a 0 5f" "rdc d1x 0 1e12" \
        ".measure tran d50 when v(d1x)=0.9 rise=1" ".measure tran s50 when v(r1a)=0.9 rise=1" \
        ".measure tran s20 when v(r1a)=0.36 rise=1" ".measure tran s80 when v(r1a)=1.44 rise=1" \
        ".tran 0.01p 2n 0 0.05p" ".end"]
    set values [run_deck pair [join $lines \n] {d50 s50 s20 s80}]
    lassign [jadel::stage::sample_measure $samples 1 $levels] driver
    lassign [jadel::stage::sample_measure $samples 3 $levels] sink sink_slew
    list [expr {abs($driver - [dict get $values d50]) < 0.2e-12}] [expr {abs($sink - [dict get $values s50]) < 0.2e-12}] \
        [expr {abs($sink_slew - ([dict get $values s80] - [dict get $values s20])) < 0.3e-12}]
} -result {1 1 1}

test stage-34 {the network solver against a worked system, and a singular matrix fails} -body {
    set factors [jadel::stage::lu_factor {{0 2 1} {1 1 0} {2 0 3}}]
    list [lmap value [jadel::stage::lu_solve $factors {6 3 8}] {format %.6f $value}] \
        [catch {jadel::stage::lu_factor {{1 2} {2 4}}} message] $message
} -result {{1.000000 2.000000 2.000000} 1 {jadel: stage: the network matrix is singular}}

test stage-37 {interpolation on an axis: inside, in the last interval and beyond both ends} -body {
    lmap x {0.5 2.0 4.0 -1.0} {jadel::stage::interpolate {0.0 1.0 3.0} {0.0 2.0 3.0} $x}
} -result {1.0 2.5 3.5 -2.0}

test stage-38 {receivers: delay and low crossing from the first run, the rise past the threshold from the second} -body {
    set early [dict create delay 100e-12 low 80e-12 high 130e-12 transition 50e-12 \
        sinks {r1:A {delay 110e-12 low 90e-12 high 140e-12 transition 50e-12 wire 10e-12}}]
    set late [dict create delay 104e-12 low 82e-12 high 140e-12 transition 58e-12 \
        sinks {r1:A {delay 115e-12 low 93e-12 high 152e-12 transition 59e-12 wire 11e-12}}]
    set result [jadel::stage::compose $early $late $levels]
    list [ps [dict get $result delay]] [ps [dict get $result transition]] \
        [ps [dict get $result sinks r1:A delay]] [ps [dict get $result sinks r1:A transition]]
} -result {100.000 56.000 110.000 57.000}

test stage-32 {an output current sweep that is short or garbled fails} -body {
    list [catch {jadel::stage::charge_integral [dict create vdd 1.8 curve {{0.0 1e-4} {0.5 -1e-6} {1.0 0.0}}]} message] $message
} -result {1 {jadel: stage: the output current is not positive at 0.500 of the edge}}

# Ceff

# The pi of stage-11 as a net: 10 fF at the driver pin, 2 kohm, 40 fF at the sink.
proc pi_network {} {
    set parasitics [dict create design d nets [dict create n [dict create \
        pins {{node d1:X direction O cell c} {node r1:A direction I cell c}} nodes {} \
        caps {{d1:X 10.0} {r1:A 40.0}} couplings {} resistors {{d1:X r1:A 2000}}]]]
    return [jadel::rcnet::network $parasitics n]
}

# A constant 0.1 mA, fully on at t0, charges the pin to v(t) = I t / C + I R (C2 / C)^2
# (1 - exp(-t / tau)) with C = 50 fF and tau = R C1 C2 / C = 16 ps. The pin reaches
# 0.9 V at t = (0.9 - 0.128 (1 - exp(-t / tau))) / 2e9 = 386.0 ps, when the current
# has delivered 38.60 fC, which 0.9 V holds on 42.89 fF.
test stage-39 {Ceff of the network form against the closed form of a constant current into a pi} -body {
    set curve {}
    for {set k 0} {$k <= 200} {incr k} {
        lappend curve [list [expr {$k / 200.0}] 1e-4]
    }
    set slew [expr {0.6 * 50e-15 * 1.8 / 1e-4 * 0.999999e9}]
    set setup [small_setup {{0.05 0.20} {0.08 0.26}} [list [list $slew $slew] [list $slew $slew]]]
    set prepared [made_up_stage $setup {c1 10.0 r 2000.0 c2 40.0} source current form network own 0.0 \
        network [pi_network] current [dict create vdd 1.8 curve $curve]]
    set stage [jadel::stage::evaluate $prepared 40e-12]
    set t 386e-12
    for {set i 0} {$i < 50} {incr i} {
        set t [expr {(0.9 - 0.128 * (1.0 - exp(-$t / 16e-12))) / 2e9}]
    }
    list [format %.2f [expr {$t * 1e12}]] [format %.2f [expr {1e-4 * $t / 0.9 * 1e15}]] \
        [format %.2f [dict get $stage ceff]] [format %.4f [dict get $stage current scale]]
} -result {386.00 42.89 42.89 1.0000}

test stage-40 {with the output's own capacitance, a lumped net gives the table back and Ceff leaves it out} -body {
    set setup [small_setup {{0.05 0.20} {0.08 0.26}} {{0.03 0.25} {0.06 0.30}}]
    set parasitics [dict create design d nets [dict create n [dict create \
        pins {{node d1:X direction O cell c}} nodes {} caps {{d1:X 37.5}} couplings {} resistors {}]]]
    set prepared [made_up_stage $setup {c1 37.5 r 0.0 c2 0.0} source current form network own 12e-15 \
        network [jadel::rcnet::network $parasitics n] current [linear_current 2e-4]]
    set stage [jadel::stage::evaluate $prepared 40e-12]
    lassign [jadel::stage::table_point $prepared delay 40e-12 37.5e-15] delay
    lassign [jadel::stage::table_point $prepared transition 40e-12 37.5e-15] transition
    list [expr {abs([dict get $stage delay] - $delay) < 0.01e-12}] \
        [expr {abs([dict get $stage transition] - $transition) < 0.02e-12}] \
        [format %.2f [dict get $stage ceff]] [format %.1f [dict get $stage current own]] \
        [expr {abs([dict get $stage waveform 0.5] - [dict get $stage delay]) < 1e-18}]
} -result {1 1 37.50 12.0 1}

# A three-state driver's index holds its own 8 fF of Liberty capacitance, which
# the net carries at its pin: 29.5 fF of wire and the 8 fF make the 37.5 fF
# index. The measured 12 fF take the 8 fF's place, so the gate is the one fitted
# on 41.5 fF, and Ceff stays in index units.
test stage-45 {a three-state driver's Liberty capacitance gives way to its own output capacitance} -body {
    set setup [small_setup {{0.05 0.20} {0.08 0.26}} {{0.03 0.25} {0.06 0.30}}]
    set parasitics [dict create design d nets [dict create n [dict create \
        pins {{node d1:X direction O cell c}} nodes {} caps {{d1:X 29.5}} couplings {} resistors {}]]]
    set prepared [made_up_stage $setup {c1 37.5 r 0.0 c2 0.0} source current form network own 12e-15 \
        loads {d1:X 8.0} network [jadel::rcnet::network $parasitics n {d1:X 8.0}] current [linear_current 2e-4]]
    set stage [jadel::stage::evaluate $prepared 40e-12]
    lassign [jadel::stage::table_point $prepared delay 40e-12 37.5e-15] delay
    lassign [jadel::stage::table_point $prepared transition 40e-12 37.5e-15] transition
    set fit [jadel::stage::gate_fit [jadel::stage::charge_integral [linear_current 2e-4]] 41.5e-15 $delay $transition $levels]
    list [expr {abs([dict get $stage delay] - $delay) < 0.01e-12}] \
        [expr {abs([dict get $stage transition] - $transition) < 0.02e-12}] [format %.2f [dict get $stage ceff]] \
        [expr {abs([dict get $stage current t0] - [dict get $fit t0]) < 1e-18 && abs([dict get $stage current tau] - [dict get $fit tau]) < 1e-18}]
} -result {1 1 37.50 1}

test stage-41 {the network form without a reduced network fails} -body {
    set setup [small_setup {{0.05 0.20} {0.08 0.26}} {{0.03 0.25} {0.06 0.30}}]
    set prepared [made_up_stage $setup {c1 37.5 r 0.0 c2 0.0} source current form network own 0.0 \
        current [linear_current 2e-4]]
    jadel::stage::evaluate $prepared 40e-12
} -returnCodes error -result {jadel: stage: net n has no reduced network to integrate}

test stage-10 {Ceff on a purely capacitive load equals the load, for both sources} -body {
    set setup [small_setup {{0.05 0.20} {0.08 0.26}} {{0.03 0.25} {0.06 0.30}}]
    set thevenin [made_up_stage $setup {c1 37.5 r 0.0 c2 0.0}]
    set current [made_up_stage $setup {c1 37.5 r 0.0 c2 0.0} source current current [linear_current 2e-4]]
    list [format %.6f [dict get [jadel::stage::evaluate $thevenin 40e-12] ceff]] \
        [format %.3f [dict get [jadel::stage::evaluate $current 40e-12] ceff]]
} -result {37.500000 37.500}

test stage-11 {Ceff behind a resistance lies below the total and above C1} -body {
    set setup [small_setup {{0.05 0.20} {0.08 0.26}} {{0.03 0.25} {0.06 0.30}}]
    set prepared [made_up_stage $setup {c1 10.0 r 2000.0 c2 40.0}]
    set ceff [dict get [jadel::stage::evaluate $prepared 40e-12] ceff]
    expr {$ceff > 10.0 && $ceff < 50.0}
} -result 1

# rd held below the value that alone would make the edge slower than the table's

test stage-12 {rd just inside and just past the table's slew} -body {
    # At 20 fF on the first row the slew is 0.03 ns plus 0.01 pF times the slope, and
    # rd, the slope over ln 4, reaches 0.999 of slew / (20 fF ln 4) at 2.99401 ns/pF.
    set result {}
    foreach slope {2.98 3.01} {
        set setup [small_setup {{0.05 0.20} {0.08 0.26}} [list [list 0.03 [expr {0.03 + 0.09 * $slope}]] {0.06 0.35}]]
        lappend result [dict get [jadel::stage::thevenin $setup 10e-12 20e-15 $levels] rd_limited]
    }
    set result
} -result {0 1}

# Arc and side state

test stage-13 {an arc with two side states and no -when fails listing the states} -body {
    set model [jadel::stage::cell_model $library sky130_fd_sc_hd__fa_1]
    jadel::stage::timing $model sky130_fd_sc_hd__fa_1 A COUT rise ""
} -returnCodes error -result {jadel: stage: arc sky130_fd_sc_hd__fa_1 A->COUT has 2 side states; give -when with one of !B&CIN, B&!CIN}

test stage-14 {a state the arc does not have fails listing its states} -body {
    set model [jadel::stage::cell_model $library sky130_fd_sc_hd__fa_1]
    jadel::stage::timing $model sky130_fd_sc_hd__fa_1 A COUT rise "B&CIN"
} -returnCodes error -result {jadel: stage: arc sky130_fd_sc_hd__fa_1 A->COUT has no state 'B&CIN'; its states are !B&CIN, B&!CIN}

test stage-15 {-when picks one timing group, its side values and its input edge} -body {
    set model [jadel::stage::cell_model $library sky130_fd_sc_hd__fa_1]
    set setup [jadel::stage::timing $model sky130_fd_sc_hd__fa_1 A SUM fall "B & !CIN"]
    list [dict get $setup when] [dict get $setup side] [dict get $setup input_edge] [dict get $setup sdf_cond]
} -result {B&!CIN {B 1 CIN 0} rise {B == 1'b1 && CIN == 1'b0}}

test stage-16 {a negative unate arc's output rise comes from the input fall} -body {
    set model [jadel::stage::cell_model $library sky130_fd_sc_hd__inv_1]
    dict get [jadel::stage::timing $model sky130_fd_sc_hd__inv_1 A Y rise ""] input_edge
} -result fall

test stage-17 {side inputs of the stage: receivers sensitised, the aggressor's driver holding its net low} -body {
    set data [jadel::nets::stage coupled]
    set setup [dict create net victim instance d1 related A side {}]
    jadel::stage::port_values $data $library $setup
} -result {d1_A {d2_A 0 r1_B 1}}

test stage-18 {a stage netlist without the driver instance fails} -body {
    set data [jadel::nets::stage straight_m1]
    jadel::stage::port_values $data $library [dict create net straight_m1 instance d9 related A side {}]
} -returnCodes error -result {jadel: stage: no instance d9 in the stage data}

# Flags

test stage-19 {a driver lookup beyond the slew index is flagged, one inside is not} -body {
    set setup [small_setup {{0.05 0.20} {0.08 0.26}} {{0.03 0.25} {0.06 0.30}}]
    set prepared [made_up_stage $setup {c1 37.5 r 0.0 c2 0.0}]
    list [dict get [jadel::stage::evaluate $prepared 0.09e-9] extrapolated] \
        [dict get [jadel::stage::evaluate $prepared 0.11e-9] extrapolated]
} -result {0 1}

test stage-20 {a sink slew beyond the receiver's slew index is flagged, one inside is not} -body {
    set setup [small_setup {{0.05 0.20} {0.08 0.26}} {{0.03 0.25} {0.06 0.30}}]
    set fit [dict create poles {-1e11} residues {1e11}]
    set result {}
    foreach range {{0.001 1.0} {0.001 0.004}} {
        set prepared [made_up_stage $setup {c1 37.5 r 0.0 c2 0.0} fits [dict create r1:A $fit] \
            ranges [dict create r1:A $range]]
        set stage [jadel::stage::evaluate $prepared 40e-12]
        lappend result [dict get $stage sinks r1:A outside_grid] [dict get $stage extrapolated]
    }
    set result
} -result {0 0 1 1}

# Front end

test stage-21 {times with and without a unit} -body {
    lmap text {40p 0.04n 4e-11} {format %.3g [jadel::stage::seconds $text -slew]}
} -result {4e-11 4e-11 4e-11}

test stage-22 {a garbled slew fails} -body {
    jadel::stage::seconds 40q -slew
} -returnCodes error -result {jadel: stage: -slew '40q' is not a time}

test stage-23 {an unknown model fails} -body {
    jadel::stage -driver buf_8 -arc {A X rise} -slew 40p -net straight_m1 -model elmore
} -returnCodes error -result {jadel: stage: unknown model 'elmore'; use awe, pi3, lumped}

test stage-35 {an unknown source fails} -body {
    jadel::stage -driver buf_8 -arc {A X rise} -slew 40p -net straight_m1 -source norton
} -returnCodes error -result {jadel: stage: unknown source 'norton'; use current, thevenin}

test stage-42 {an unknown form, and the network form on another model than awe or behind the Thevenin source, fail} -body {
    list [failure {jadel::stage -driver buf_8 -arc {A X rise} -slew 40p -net straight_m1 -form star}] \
        [failure {jadel::stage -driver buf_8 -arc {A X rise} -slew 40p -net straight_m1 -model pi3 -form network}] \
        [failure {jadel::stage -driver buf_8 -arc {A X rise} -slew 40p -net straight_m1 -source thevenin -form network}]
} -result {{jadel: stage: unknown form 'star'; use network, pi} {jadel: stage: the network form takes the awe model, not pi3} {jadel: stage: the network form takes the current source, not thevenin}}

test stage-43 {an output charge with no characterised netlist fails} -body {
    jadel::stage::output_charge typical sky130_fd_sc_hd__nokit_1 Y {A 1}
} -returnCodes error -match glob -result {jadel: stage: no characterised netlist */sky130_fd_sc_hd__nokit_1.spice for the output charge of sky130_fd_sc_hd__nokit_1}

test stage-36 {an output current with no characterised netlist fails} -body {
    jadel::stage::sweep typical sky130_fd_sc_hd__nokit_1 Y {A 1} 0.0 1.8
} -returnCodes error -match glob -result {jadel: stage: no characterised netlist */sky130_fd_sc_hd__nokit_1.spice for the output current of sky130_fd_sc_hd__nokit_1}

test stage-24 {an arc without an output edge fails} -body {
    jadel::stage -driver buf_8 -arc {A X} -slew 40p -net straight_m1
} -returnCodes error -result {jadel: stage: -arc is {RELATED PIN EDGE} with the output edge rise or fall, not 'A X'}

test stage-25 {a net that no drawn stage holds fails} -body {
    jadel::stage -driver buf_8 -arc {A X rise} -slew 40p -net nowire -liberty $library
} -returnCodes error -result {jadel: stage: no drawn stage holds net nowire}

# ngspice's small-signal capacitance at the output, held at a quarter, half and
# three quarters of VDD with the inputs in the arc's final state, averages the
# same charge over the swing as the triangle: within 10% on both edges of buf_8,
# whose edges hold 15 and 10 fF.
test stage-44 {buf_8's output charge on both edges, against an AC analysis at three levels} -setup {
    extracted buf_8
} -body {
    set cell sky130_fd_sc_hd__buf_8
    set result {}
    foreach state {{A 0} {A 1}} {
        set ports [jadel::deck::ports [jadel::kit::cdl_ports $cell] \
            [dict merge [jadel::deck::side_nodes $state] [dict create X out]] ""]
        set sum 0.0
        foreach level {0.45 0.9 1.35} {
            set lines [list "* stage test: output capacitance by AC" [jadel::spice::header typical] \
                ".include [jadel::build_path extract $cell.spice]" "vhigh high 0 1.8" "vlow low 0 0" \
                "xdut $ports $cell" "vout out 0 dc $level ac 1" ".ac lin 1 100meg 100meg" \
                ".control" "run" "let cout = -imag(i(vout)) / (2 * pi * 100e6)" "print cout" ".endc" ".end"]
            set values [run_deck ac_[join $state _]_$level [join $lines \n] {cout}]
            set sum [expr {$sum + [dict get $values cout]}]
        }
        set triangle [jadel::stage::output_charge typical $cell X $state]
        lappend result [expr {abs($triangle / ($sum / 3.0) - 1.0) < 0.1}]
    }
    set result
} -result {1 1}

test stage-26 {buf_8 into straight_m2: every model and both sources give a driver and a sink} -setup {
    extracted buf_8
} -body {
    set result {}
    foreach {model source} {awe current pi3 current lumped current awe thevenin} {
        set stage [jadel::stage -driver buf_8 -arc {A X rise} -slew 40p -net straight_m2 -model $model \
            -source $source -liberty $library]
        set sink [dict get $stage sinks r1:A]
        lappend result [expr {[dict get $stage ceff] <= [dict get $stage total]
            && [dict get $sink delay] > [dict get $stage delay] && [dict get $sink transition] > 0}]
    }
    set result
} -result {1 1 1 1}

cleanupTests
