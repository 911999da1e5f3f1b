* written by benches/lane.py for one run
rtie_dcode0 dcode0 vdd_rx 1k
rtie_dcode1 dcode1 0 1k
rtie_dcode2 dcode2 0 1k
rtie_dcode3 dcode3 vdd_rx
rtie_dcode4 dcode4 0 1k
rtie_dcode5 dcode5 vdd_rx 1k
rtie_ecode0 ecode0 vdd_rx 1k
rtie_ecode1 ecode1 0 1k
rtie_ecode2 ecode2 0 1k
rtie_ecode3 ecode3 0 1k
rtie_ecode4 ecode4 0 1k
rtie_ecode5 ecode5 0 1k
rtie_idle idle 0 1k
