/* fujara-rx lane model: C API beside the IBIS-AMI entry points (AMI_Init, AMI_GetWave, AMI_Close).
 * One handle is one lane: bench transmitter, board channel, pads, rx_fe, CTLE at its boost code, preamp,
 * data slicers E and O with offset and trim, error slicer on the ladder, the cal mute.
 * Codes come from the logic; fujara_model_step advances one ckw (8 UI) and returns the nibbles. */
#ifndef FUJARA_MODEL_H
#define FUJARA_MODEL_H
#include <stdint.h>
#ifdef __cplusplus
extern "C" {
#endif

/* parameter table written by model/fit.py ("key = v1 v2 ..." lines, '#' comments); NULL on error */
void *fujara_model_open(const char *param_path, uint32_t seed);
void fujara_model_close(void *m);
const char *fujara_model_error(void);           /* why the last open or set failed */

/* override one scalar parameter by its table key (e.g. "slicer_e_offset_mv", "noise_mv"); 0 = ok */
int fujara_model_set(void *m, const char *key, double value);
double fujara_model_get(void *m, const char *key); /* NaN for an unknown key */

/* codes from the logic: cal 0/1, boost 0..7, trims 0..31, dlev 0..63 */
void fujara_model_codes(void *m, int cal, int boost, int trim_e, int trim_o, int dlev);

/* transmitted pattern from the next step on */
enum { FUJARA_PRBS7 = 0, FUJARA_ZEROS = 1, FUJARA_ONES = 2, FUJARA_ALT = 3, FUJARA_IDLE = 4 };
void fujara_model_pattern(void *m, int kind);

/* one ckw: de[3:0] | do[3:0] << 4 | ee[3:0] << 8, q0 (bit 0) earliest, even bit first */
uint32_t fujara_model_step(void *m);

/* noiseless PRBS7 figures at the slicer input, at the model's eye centre for that boost code (mV) */
double fujara_model_eye_mv(void *m, int boost);
double fujara_model_h0_mv(void *m, int boost);
double fujara_model_max_one_mv(void *m, int boost);
/* the PRBS7's median one there (mV); the error slicer's threshold at a ladder code (mV); the share of
 * the PRBS7's ones above that threshold at a boost code, noiseless (%) */
double fujara_model_median_one_mv(void *m, int boost);
double fujara_model_err_threshold_mv(void *m, int dlev);
double fujara_model_share_above_pct(void *m, int boost, int dlev);
/* data slicer threshold at a trim code, input-referred (mV); slicer 0 = E, 1 = O */
double fujara_model_threshold_mv(void *m, int slicer, int trim);

/* AMI_GetWave's SS-LMS alone, from codes 0 (its check against rtl/sslms.sv): one ckw a step,
 * de[3:0] | do[3:0] << 4 | ee[3:0] << 8 | clear << 12 in, the codes after it out: dlev | boost << 8 |
 * settled << 16 */
void *fujara_sslms_open(int vote, int turns, int hold, int win);
uint32_t fujara_sslms_ckw(void *l, uint32_t nibbles);
void fujara_sslms_close(void *l);

#ifdef __cplusplus
}
#endif
#endif
