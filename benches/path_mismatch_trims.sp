* Trims of the twelve buffers at code 32, through 1 ohm as the sequencer's outputs
rtrim1_0 trim1_0 vssa 1
rtrim1_1 trim1_1 vssa 1
rtrim1_2 trim1_2 vssa 1
rtrim1_3 trim1_3 vssa 1
rtrim1_4 trim1_4 vssa 1
rtrim1_5 trim1_5 vdda 1
rtrim2_0 trim2_0 vssa 1
rtrim2_1 trim2_1 vssa 1
rtrim2_2 trim2_2 vssa 1
rtrim2_3 trim2_3 vssa 1
rtrim2_4 trim2_4 vssa 1
rtrim2_5 trim2_5 vdda 1
rtrim3_0 trim3_0 vssa 1
rtrim3_1 trim3_1 vssa 1
rtrim3_2 trim3_2 vssa 1
rtrim3_3 trim3_3 vssa 1
rtrim3_4 trim3_4 vssa 1
rtrim3_5 trim3_5 vdda 1
rtrim4_0 trim4_0 vssa 1
rtrim4_1 trim4_1 vssa 1
rtrim4_2 trim4_2 vssa 1
rtrim4_3 trim4_3 vssa 1
rtrim4_4 trim4_4 vssa 1
rtrim4_5 trim4_5 vdda 1
rtrim5_0 trim5_0 vssa 1
rtrim5_1 trim5_1 vssa 1
rtrim5_2 trim5_2 vssa 1
rtrim5_3 trim5_3 vssa 1
rtrim5_4 trim5_4 vssa 1
rtrim5_5 trim5_5 vdda 1
rtrim6_0 trim6_0 vssa 1
rtrim6_1 trim6_1 vssa 1
rtrim6_2 trim6_2 vssa 1
rtrim6_3 trim6_3 vssa 1
rtrim6_4 trim6_4 vssa 1
rtrim6_5 trim6_5 vdda 1
rtrim7_0 trim7_0 vssa 1
rtrim7_1 trim7_1 vssa 1
rtrim7_2 trim7_2 vssa 1
rtrim7_3 trim7_3 vssa 1
rtrim7_4 trim7_4 vssa 1
rtrim7_5 trim7_5 vdda 1
rtrim8_0 trim8_0 vssa 1
rtrim8_1 trim8_1 vssa 1
rtrim8_2 trim8_2 vssa 1
rtrim8_3 trim8_3 vssa 1
rtrim8_4 trim8_4 vssa 1
rtrim8_5 trim8_5 vdda 1
rtrim9_0 trim9_0 vssa 1
rtrim9_1 trim9_1 vssa 1
rtrim9_2 trim9_2 vssa 1
rtrim9_3 trim9_3 vssa 1
rtrim9_4 trim9_4 vssa 1
rtrim9_5 trim9_5 vdda 1
rtrim10_0 trim10_0 vssa 1
rtrim10_1 trim10_1 vssa 1
rtrim10_2 trim10_2 vssa 1
rtrim10_3 trim10_3 vssa 1
rtrim10_4 trim10_4 vssa 1
rtrim10_5 trim10_5 vdda 1
rtrim11_0 trim11_0 vssa 1
rtrim11_1 trim11_1 vssa 1
rtrim11_2 trim11_2 vssa 1
rtrim11_3 trim11_3 vssa 1
rtrim11_4 trim11_4 vssa 1
rtrim11_5 trim11_5 vdda 1
rtrim12_0 trim12_0 vssa 1
rtrim12_1 trim12_1 vssa 1
rtrim12_2 trim12_2 vssa 1
rtrim12_3 trim12_3 vssa 1
rtrim12_4 trim12_4 vssa 1
rtrim12_5 trim12_5 vdda 1
