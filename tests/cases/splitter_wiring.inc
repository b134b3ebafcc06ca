* WIRING OF THE DRAWN SPLITTER CORES
* The own whole-channel tests simulate the splitter schematics, so they carry the
* wiring capacitance that extraction of the drawn cores gives each bus (sum of its
* extracted capacitors, signoff extract at tt): COM 149 fF and 142 fF, TAP 17 fF
* and 15 fF, MAIN 155 fF and 142 fF for splitter_n and splitter_p. The channel
* bench simulates the extracted cores themselves and does not include this file.
xwcomn xdut.com_n 0 cparasitic c=149f
xwtapn xdut.tap_n 0 cparasitic c=17f
xwmainn xdut.main_n 0 cparasitic c=155f
xwcomp xdut.com_p 0 cparasitic c=142f
xwtapp xdut.tap_p 0 cparasitic c=15f
xwmainp xdut.main_p 0 cparasitic c=142f
