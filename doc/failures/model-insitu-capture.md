# model bench: the in-situ run read the ring before injection took hold

The in-situ run (ring, DAC, V-to-I, divider, PFD and buffers with the live reference and vctrl held) reads the PFD error at two reference edges and requires them to agree within 3 ps. In the loop bench's phase-step fit at tt (code 186, vctrl 0.381 V) the two edges differed by −25.6 ps, and at ss by −8.4 ps. The divider was released 1.5 ns after the start, which put its first fb edge about 540 ps after a reference edge at tt. Injection acts only once the sel window opens ahead of the reference edge, so the ring ran free and fb walked by its own drift of about −98 ps a cycle (536, 437, 340, 241, 144, 46, −56, −81 ps), and the read edges fell where injection was just taking hold.

The release now comes at 1.1 ns, which puts the first fb edge within about one cycle's drift of its reference edge at tt, and the first segment is read at 21 and 25 ns. A run whose first segment still moves is repeated once with the release moved by the drift of its first two fb edges less the first edge's error, and the bench fails if that run moves as well.
