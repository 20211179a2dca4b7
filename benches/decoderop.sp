Coarse decoder outputs at the operating point for all 16 words

* Word bits, stepped below
vw0 w0 0 0
vw1 w1 0 0
vw2 w2 0 0
vw3 w3 0 0
vdvdd dvdd 0 {dvdd}
.csparam logic_high={dvdd}

* Decoder model, as every bench drives the PTA
xdecoder w0 w1 w2 w3 d6 d7 d8 d9 d10 d11 dvdd 0 coarse_decoder

.control
set num_threads=1
echo "dvdd = $&logic_high"

* Set the word bits at DVDD levels and print D6 to D11 of each word
foreach word 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach bit 0 1 2 3
    let level = logic_high*(floor($word/2^$bit) - 2*floor($word/2^($bit + 1)))
    alter vw{$bit} dc = $&level
  end
  op
  foreach bit 6 7 8 9 10 11
    let value = v(d{$bit})
    echo "w{$word}_d{$bit} = $&value"
  end
end
.endc

.end
