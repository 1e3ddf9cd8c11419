# bias: model bins broken by fingers

Devices drawn with nf fingers much narrower than their total width (for example a pfet_01v8 of W=5, L=2, nf=5, or an nfet_01v8 of W=6, L=1, nf=3) stopped ngspice in the BSIM4 parameter check with a negative Vsat or Pclm. The bin is chosen from the total width while the parameters follow the finger width.

Matched devices in bias are now separate instances of one size with nf=1, which also keeps their mismatch draws separate.
