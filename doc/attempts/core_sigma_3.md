# Core sigma, attempt 3

Change: the divider's sink M13 and lvt diode M14 drawn as arrays of equal units, so that each unit takes its own mismatch draw and the pair matches as a ratio of unit counts.

Run: the core row in `signoff run signoff/iref.toml`, core bench at tt with 30 mismatch samples on the extracted core.

Result: sigma over mean of I6 1.70%. What is left comes from M6, M7 and M8 through the loop's gain of about 2 and from the ITRIM mirror. Trim removes it, and every sample of the untrimmed_window row lies inside the window at ss_lowR_cold and ff_highR_hot.
