# Compression of the pair in the model

With its only limit in the inverter, scaled so that the model's output stage compresses at the output power of the transistors' output stage, the model's P1dB lay 0.2 to 3.9 dB above the extracted chain's: -19.13 against -19.29 dBm at ss_cold, and -13.56 against -17.42 dBm at ff_cold (development runs of the model bench at the five corners, codes 17, 17, 27, 6 and 16). The pair compresses too, most at ff_cold, where the code and the branch current are lowest.

A tanh limit at the branch current on the signal current of M1 and M2 overshot the other way, with the model 1.8 to 2.1 dB below the chain at ss_cold and ff_cold. A square-law common-gate device reaches cut-off at a signal current of twice its bias, and tanh falls by 1 dB at 0.66 of its limit, so the limit was set at three times the branch current by that estimate, not by fitting. The model then lies within 0.35 dB of the chain at tt and at the slow corners and 1.3 to 2.6 dB above it at the fast corners, which the bench prints as p1db_vs_transistors_db. The drain swing of the pair, which the model does not limit, is the likely remainder at the fast corners.
