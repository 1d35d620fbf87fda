Design failures
===============

Each entry gives what failed, its cause and the fix, or says that the failure is still open. Every figure is from
the schematic, from signoff runs of the bench that the entry names at the corner given.

OTA gain over the output swing (open)
-------------------------------------
The plain folded cascode reaches 53 dB over the swing at tt and 45 dB at ff_hot, against 62 dB. At a drain-source
voltage of 0.25 to 0.3 V the kit's low-voltage NMOS gives a gm/gds of only 20 to 30, even at L of 2 to 8 um, so
the NMOS side of the output sets about 150 kohm. At ff_hot the fold node sits at 0.30 V, because the cascode bias
does not track the wider current spread of the constant-gm reference, and the NMOS cascode leaves saturation at
the low end of the swing. A fix needs a change of architecture (gain boosting or less fold current), which is
left for the OTA's own work. SFDR at ff_hot and the ota_gain_swing row stay open.

First samples after a wake-up (open at ff_hot)
----------------------------------------------
With 8 um preset switches the running OTA pushed the outputs up to 130 mV away from vcm while ready was low, and at
ss_cold the first hold flagged ready had its common mode 32 mV off. Two attempts followed, each with the wake bench
at all three corners:

1. Preset switches on the outputs 40 um wide. The outputs stay within 20 mV of vcm while ready is low, and ss_cold
   passes. At ff_hot the first two flagged holds are 188 uV and 111 uV from their final values, against 100 uV,
   with the output common mode 13.6 mV and 9.0 mV off.
2. The PMOS halves of those switches at L = 1 um, so that the NMOS and PMOS channel charges roughly cancel at the
   release. At ff_hot the first flagged hold is 168 uV off with the common mode 12.3 mV off, and the second one
   now passes.

The remaining error is a gain error that follows the output common mode. At ff_hot the fold sources carry about
530 uA, need 0.23 V, and leave the NMOS cascode little room at the low end of the swing, so the OTA's gain moves
with the common mode (see the first entry). After the release the common mode starts about 9 mV above its steady
value and the CMFB removes about 40% of that per cycle. A flatter OTA gain at ff_hot, or releasing the preset two
or three cycles before ready, are the candidate fixes.

Bootstrap capacitor bottom plate below ground
---------------------------------------------
At turn-on of the bootstrapped switch the top plate dumped charge onto the gate while the bottom plate was not
yet held, and the bottom plate went to -0.40 V with its junctions conducting. An NMOS from the input to the bottom
plate on clk now holds it, and the lowest value is -0.02 V.

Floating bottom plate after the input switch opens
--------------------------------------------------
Once the input switch opens, the bottom plate carries little capacitance, and the switch's turn-off charge pulled
it down by about 0.35 V, taking the summing node below ground before the flip. A capacitor from ph1b onto each
bottom plate lifts it as ph1b rises. The sampled charge is unchanged, because the summing node already floats.
With 120 fF the summing node still reached -3 mV at ff_hot once the CMFB capacitors had grown, so it is 240 fF.

Output common mode and settling with 100 fF CMFB capacitors
-----------------------------------------------------------
With Cc = Cr = 100 fF the hold bench gave 27 mV of output common-mode error at ss_cold and a slow tail of 500 uV
at ff_hot. The fold-source gates put about 2.5 pF on vcmc, which divides the CM loop gain by about 25, so the CM
loop settled over several holds, and the CMFB switch charge on the small capacitors left a static error. At ff_hot
the slow common mode moved the differential output through the OTA's gain. Cc and Cr are now 600 fF.

Noise estimate dominated by the open summing-node switch
--------------------------------------------------------
The first noise run read 248 uV. In a static hold the summing node floats for ever, so the channel noise of the
open S_bp and the gate current noise of the input pair integrate on it, with a spectrum falling as 1/f^2 from
10 Hz. In the circuit S_bp resets the node every cycle, so such a current integrates over one 47 ns hold at most.
The noise bench now holds each summing node at its dc level through a noiseless 20 kohm, whose time constant with
the 2.6 pF node is that hold. That path follows the output with the capacitors' feedback factor (0.78, from the
input pair's gate capacitance at the operating point), so that the OTA noise below a few MHz keeps the noise gain
of the hold. The loop bench keeps its own dc path through a large inductor instead.

Advance measured at the wrong node
----------------------------------
The phases bench first read the ph1a net at the top level, and a core with its phases swapped still showed a
lead, because the net keeps its name. It now reads the gate of each S_bp device. A swap of ph1 with ph1a alone,
leaving the complements in place, still leaves a lead of 0.1 to 0.35 ns, because the bootstrapped input switch
turns off on the rising complement.

Operating point of the whole circuit
------------------------------------
At ss_cold the operating point of the whole circuit failed after gmin and source stepping, because the
bootstrap and summing nodes float at dc. A 1 Tohm shunt from every node to ground (the ngspice option rshunt) now
lets gmin stepping converge. Its time constant on the summing node is seconds.
