#ifndef TAMSEL_H
#define TAMSEL_H

#include <stdbool.h>
#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* REGISTERS */
#define TAMSEL_CTRL    0x00u
#define TAMSEL_BAND    0x04u
#define TAMSEL_PUMP    0x08u
#define TAMSEL_STATUS  0x0Cu
#define TAMSEL_COUNT   0x10u
#define TAMSEL_ID      0x14u

#define TAMSEL_ID_VALUE 0x54530001u

/* CTRL */
#define TAMSEL_CTRL_ENABLE    (1u << 0)
#define TAMSEL_CTRL_RESTART   (1u << 1)
#define TAMSEL_CTRL_BAND_OVR  (1u << 2)
#define TAMSEL_CTRL_PUMP_OVR  (1u << 3)

/* STATUS */
#define TAMSEL_STATUS_LOCKED     (1u << 0)
#define TAMSEL_STATUS_LOST_LOCK  (1u << 1)  /* sticky, write 1 to clear */
#define TAMSEL_STATUS_VC_HI      (1u << 2)
#define TAMSEL_STATUS_VC_LO      (1u << 3)
#define TAMSEL_STATUS_NO_BAND    (1u << 4)
#define TAMSEL_STATUS_MODE_FAIL  (1u << 5)
#define TAMSEL_STATUS_BUSY       (1u << 6)
#define TAMSEL_STATUS_STATE_SHIFT    8
#define TAMSEL_STATUS_STATE_MASK     0xFu
#define TAMSEL_STATUS_PRESETS_SHIFT  12
#define TAMSEL_STATUS_PRESETS_MASK   0x3u

/* The register block does not have trim_fail yet. Define TAMSEL_STATUS_TRIM_FAIL to its mask
 * once the logic assigns it; until then a stop on it reads as TAMSEL_ERR_STOPPED. */

/* COUNT */
#define TAMSEL_COUNT_SEARCH_MASK  0x7FFu
#define TAMSEL_COUNT_TRIM_SHIFT   16
#define TAMSEL_COUNT_TRIM_BITS    13

/* STATES (STATUS.state) */
enum tamsel_state {
    TAMSEL_STATE_OFF = 0,
    TAMSEL_STATE_BIAS = 1,
    TAMSEL_STATE_PRESET = 2,
    TAMSEL_STATE_CHECK = 3,
    TAMSEL_STATE_RINGS_OFF = 4,
    TAMSEL_STATE_SEARCH = 5,
    TAMSEL_STATE_CLOSE = 6,
    TAMSEL_STATE_TRIM_A = 7,
    TAMSEL_STATE_TRIM_B = 8,
    TAMSEL_STATE_LEAD = 9,
    TAMSEL_STATE_ACQUIRE = 10,
    TAMSEL_STATE_LOCKED = 11,
    TAMSEL_STATE_NO_BAND = 12,
    TAMSEL_STATE_MODE_FAIL = 13
};

/* RETURN CODES */
enum tamsel_result {
    TAMSEL_OK = 0,
    TAMSEL_ERR_ARG = -1,
    TAMSEL_ERR_ID = -2,
    TAMSEL_ERR_NO_BAND = -3,
    TAMSEL_ERR_MODE_FAIL = -4,
    TAMSEL_ERR_TRIM_FAIL = -5,  /* only with TAMSEL_STATUS_TRIM_FAIL defined */
    TAMSEL_ERR_STOPPED = -6,
    TAMSEL_ERR_POLLS = -7
};

struct tamsel {
    uintptr_t base;  /* handed to the hooks */
    uint32_t id;
};

struct tamsel_config {
    int band_override;  /* 0 to 15, or -1 to search */
    int pump_override;  /* 0 to 7, or -1 to trim */
};

struct tamsel_status {
    bool locked;
    bool lost_lock;
    bool vc_hi;
    bool vc_lo;
    bool no_band;
    bool mode_fail;
    bool trim_fail;
    bool busy;
    unsigned state;
    unsigned presets;
    unsigned band;
    unsigned pump;
    unsigned search_count;
    int trim_d;
};

/* PLATFORM HOOKS */
uint32_t tamsel_reg_read(uintptr_t base, uint32_t offset);
void tamsel_reg_write(uintptr_t base, uint32_t offset, uint32_t value);

/* DRIVER */
int tamsel_init(struct tamsel *dev, const struct tamsel_config *config);
int tamsel_wait_lock(const struct tamsel *dev, uint32_t max_polls, uint32_t *polls);
int tamsel_status(const struct tamsel *dev, struct tamsel_status *status);
const char *tamsel_strerror(int result);
const char *tamsel_state_name(unsigned state);

#ifdef __cplusplus
}
#endif

#endif
