* ============================================================================
* detector_standin.sp          Stand-in detector with a fixed budget
* ============================================================================
* Takes the place of benches/detector.sp in the copies of the benches that
* run on stand-in blocks, which load no kit models. It draws the detector
* budget from vl through Vdetector, reads enabled, and never reports over.

.param i_detector_budget = 100n

Vdetector vl        det_vl 0
Idetector det_vl    0      {i_detector_budget}
Vdet_en   det_en    0      1
Rdet_sense det_sense 0     1meg
Vover     over      0      0
