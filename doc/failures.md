# Design failures

Each entry is a failure met while the channel was designed, with its cause and
the fix that is now in the design.

## Servo replica 21 mV low at ff_hot
The replica output settled at 0.429 V against the 0.45 V reference at ff_hot.
The servo's pfet input pair, with its bodies on the tail, sat at only 0.65 V
at ff_hot, while its output had to reach 0.55 V for the sink, so the output
device left saturation. The input pair's bodies now sit on vdd, which raises
the tail by the body effect, and the sinks are nfet_01v8_lvt, so their gates
sit lower.

## Servo amplifier gain of about 70
After that fix the replica still sat 4 to 8 mV low. The mirror load
(nfet_01v8_lvt, 1 by 4 um) ran in strong inversion with its diode at 0.74 V, and
the output node at 0.4 to 0.6 V pushed the output device towards triode. The
load is now 4 by 2 um, near weak inversion, and the offset is under 2 mV at
every corner.

## Input capacitance of 151 fF at ss_cold
With 10 um mux and master switches the worst input capacitance was 151 fF, over
the specification's 150 fF, while the track bandwidth was 1.3 GHz at ss_cold,
six times the limit. Both switches are now 5 um wide, which gives 116 fF and
725 MHz at ss_cold.

## nfet follower starved at ff_hot
The pfet follower's |Vgs| falls by 0.45 V from ss_cold to ff_hot and the nfet
follower's by only 0.24 V at a fixed current, so with a follower in moderate
inversion the servo had to cut the sink to a few uA at ff_hot to keep the shift
at zero. A sweep of both sizes against the three corners picked a pfet follower
of 5 um by 0.35 um at 20 uA, small enough for its source to keep 0.15 V of
headroom at 0.75 V and ss_cold, and an nfet follower of 84 um by 0.15 um, which
runs near threshold. The sink then stays between 25 uA (ff_hot) and 190 uA
(ss_cold).

## Code read while its bits change
The first smoke test read the code at the rising edge of done and printed 17.5,
because the code register and done change on the same clock edge. The measure
now reads the code in the middle of the done pulse.
