# Start-up study of bmref

Not done yet (signoff/pending: scope:study:startup). This page holds the rules that bind the start-up circuit
before it is drawn.

## Rules

1. The start-up branch is every injector, detector and bleed device of the start-up circuit.
2. All static current of the start-up branch returns through the port VSSU. Row 6b measures it there.
3. No device of the start-up branch sources current from VDD into a core node (VBN, VBP or a cascode bias).
   An injector sinks current from a core node, for example VBP, into VSSU.
4. The start-up circuit holds at most 60 units, about 3 300 µm².
5. Once the start-up turns off, no stable state other than the intended one survives, at every corner: shown by a
   transient from all nodes at 0 V and by a DC sweep of a forced injection current (the loop's return curve).

Rules 1 to 3 come from the second design review (issue 6, case 1): an injector from VDD into VBN returns its
leak through the core diode to VSS, so VSSU would not see it and row 6b would pass at ten times its limit.
