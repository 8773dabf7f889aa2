* Step pacer for the converter decks
* Two sources in quadrature charge two of the kit's wire loads through a window
* that opens after each fall of the comparator clock. The truncation error of
* their charge keeps every step in the window at or below about
* 0.03/fpace (2 ns at 15 MHz with the decks' reltol of 1e-4 and trtol of 2),
* while the step limit of the transient holds everywhere else. Nothing
* connects the pacer to the converter.
.subckt step_pacer delay=0 window=150n period=833.333n fpace=15meg
Venvelope envelope 0 pulse(0 1 {delay} 1n 1n {window} {period})
Bsine sine 0 v = v(envelope) * sin(2 * pi * fpace * time)
Xsine sine 0 cparasitic c=1p
Bcosine cosine 0 v = v(envelope) * cos(2 * pi * fpace * time)
Xcosine cosine 0 cparasitic c=1p
.ends
