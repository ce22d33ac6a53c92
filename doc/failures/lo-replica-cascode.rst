Cascoded replica has a zero-current state
=========================================

The replica that makes (In - Ip)/16 for the VLOH reference was first cascoded, holding the M1 and M3
copies at the V1 target through a switch-replica cascode gated by the reference. That loop has a
stable state with no current, and a follower start-up could lift the reference only to about
0.6 V.

Cause: the cascode's gate is the node that the replica itself sets.

Fix: the replica copies run without the cascode. Their drains sit near VDD - 0.6 V, so
channel-length modulation moves the V1 target with the corner, which the v1 row covers.
