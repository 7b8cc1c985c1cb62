Design notes
============

Each entry is a failure met while designing, with its cause and its fix.

Mirror diodes left off the bias port
------------------------------------

The first netlists of loop_amp and gain_control tied their reference diodes to an internal node instead of the ibias port, so the bias current never reached them. The control pair carried no current, the quad bases sat at vcc and the loop amplifier's first stage was off. The diode now sits on the ibias port in both cells. Found in a hand-run operating point of the signal path at the typical corner.

Gain range short at the typical corner
--------------------------------------

With 3.25 kohm converter loads the gain ran from -15.7 dB to +17.7 dB over the vgc range (33.4 dB), because the converter's transconductance is below 1/Rdeg: the NMOS and the follower each take part of the swing. The quad bases moved only 110 mV each way. The loads were raised to 5.7 kohm and the shared drop lowered to 3.3 kohm, which gives 190 to 210 mV each way at the quad bases and 61 dB of range at the typical corner.
