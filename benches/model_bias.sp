* model_bias.sp -- noise of the bias lines, bias generator alone
* ----------------------------------------------------------------------------

vbdd    BVDD  0 {vdd}
vbeni   BENI  0 dc {vdd} ac 0
vbenib  BENIB 0 0
xbias   BVDD 0 BENI BENIB BIBOK BVBN BVBNC BVBP BVBPC BVB BVDTN BVDTP BVNQ BVPQ keiva_bias

.control
set wr_singlescale
set wr_vecnames
op
foreach line vbn vbnc vbp vbpc vb vdtn vdtp vnq vpq
  let value = v(b{$line})
  echo "bias $line $&value" >> model_bias_nodes.txt
end

* The enable source is the noise input only because .noise needs one
foreach line vbn vbnc vbp vbpc vb vdtn vdtp vnq vpq
  alter vbeni acmag = 1
  noise v(b{$line}) vbeni dec 10 10 10meg 1
  alter vbeni acmag = 0
  echo "line $line" >> model_noise_bias_devices.txt
  print all >> model_noise_bias_devices.txt
  setplot previous
  let onoise = onoise_spectrum
  wrdata model_noise_{$line}.txt onoise
end
.endc
.end
