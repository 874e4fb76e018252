#ifndef NITIDEYE_PLANT_C_H
#define NITIDEYE_PLANT_C_H

#ifdef __cplusplus
extern "C" {
#endif

typedef struct nitideye_plant nitideye_plant;

/* Message of the last failed call on this thread. */
const char* nitideye_plant_error(void);

/* NULL on error. A seed of 0 gives the PRBS7 seed 0x7f. */
nitideye_plant* nitideye_plant_open(const char* parameter_path, double data_ppm, unsigned seed);

/* Options, described in model/plant.md: "ring_scale" (0 stops the ring),
   "ring_stop_us", "static_data", "zero_input", "payload" (7 or 31),
   "inject_errors", "error_burst", "slicer_offset_d0_mv", "slicer_offset_e0_mv",
   "slicer_offset_d1_mv", "slicer_offset_e1_mv", "sd_latched", and
   "start_phase_ui" (before the first nitideye_plant_word call only). 0 ok,
   -1 on error. */
int nitideye_plant_set(nitideye_plant* plant, const char* option, double value);

/* One clk_div4 period. 0 with the word and its period, 1 while the ring is
   stopped (bits unchanged, and the period is the wait before the next call,
   8 UI, by which the plant's time advances), -1 on a bad argument. */
int nitideye_plant_word(nitideye_plant* plant, int band, int fine, int cdr_en,
                        unsigned* dout, unsigned* eout, double* period_ps);

/* Signal detect, 0 or 1, at the last point that the front end has reached,
   which moves on while the ring is stopped, and 0 before the first word
   unless "sd_latched" is set. -1 on a null plant. */
int nitideye_plant_signal_detect(const nitideye_plant* plant);

/* Phase of the next ck0 sample against the eye centre, in [-0.5, 0.5).
   NaN on a null plant, as for the time and the launch. */
double nitideye_plant_phase_ui(const nitideye_plant* plant);

/* Time from the first sample of the first word to the next sample, stopped
   time included. */
double nitideye_plant_time_ps(const nitideye_plant* plant);

/* Ring frequency with no vote, ring_scale included. -1 on a bad argument. */
double nitideye_plant_frequency_hz(const nitideye_plant* plant, int band, int fine);

/* Launch delay of dout and eout after a clk_div4 rise, in [0, 8 UI). */
double nitideye_plant_word_launch_ps(const nitideye_plant* plant);

void nitideye_plant_close(nitideye_plant* plant);

#ifdef __cplusplus
}
#endif

#endif
