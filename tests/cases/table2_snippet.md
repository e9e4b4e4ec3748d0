# Table 2 layout case

Case input for the Table 2 extractor. The numbers are not the paper's, but the layout follows Table 2 of "Design of an 8 bit CMOS low power and high-speed current-mode folding and interpolation A/D converter", section III, after its conversion to text. The row labels stay in Korean because the extractor matches them.

Table 2. Comparison of the simulated crossing points with the measured crossing points for the folding signals.

	1	2	3	4	5	6	7	8	9
모의실험 교차점(V)	13	1.6	1.9	22	25	28	3.1	34	37
측정 교차점(V)	1.306	1.598	1.905	2.2	2.489	2.811	3.097	3.41	3.693
오차(mV)	6	-2	5	0	-11	11	-3	10	-7
오차(%)	2	-0.67	1.67	0	-3.67	3.67	-1	3.33	-2.33
측정 교차점들 사이의 간격(V)	0.292	0.307	0.295	0.289	0.322	0.286	0.313	0.283	

The text after the table goes on as usual.
