# Stage 1 layout: an input wire under the output, and dummies that LVS kept

## Output coupled to a summing node

The first drawn ota1 extracted 0.123 fF from OUTP to INP and 0.015 fF from OUTP to INN, and nothing
from OUTN. In stage 1 that is OUTP to VGN, which acts as a negative part of the N side's C2 and put
its C1/C2 0.074 % high against 0.000 % on the P side. INP ran on metal2 across the two drain strips
of the NMOS cascode that carry OUTP, and INN ran 0.65 um under its drain diffusion.

Both inputs now leave the left edge on metal3 between two VSS metal3 lines, over a VSS metal2 plate
where they pass the cascodes. The extraction gives 0.005 and 0.003 fF, and the C1/C2 error of the
extracted stage 1 is +0.004 % (P) and +0.018 % (N). The shield adds about 3 fF to VSS on each input.

## Input-pair dummies

The dummy fingers at the ends of the input pair first shared the TAIL diffusion, with their gates
on VSS. LVS then kept each as a device of its own rather than dropping it as shorted, and the match
failed. The dummies now stand 0.3 um off the pair with every terminal on VSS.
