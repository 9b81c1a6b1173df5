#include "tamsel.h"

#include <stddef.h>

static bool bit_set(uint32_t value, uint32_t mask)
{
    return (value & mask) != 0u;
}

/* 13-bit two's complement */
static int trim_difference(uint32_t count)
{
    uint32_t field = (count >> TAMSEL_COUNT_TRIM_SHIFT) & ((1u << TAMSEL_COUNT_TRIM_BITS) - 1u);
    int d = (int)field;

    if (bit_set(field, 1u << (TAMSEL_COUNT_TRIM_BITS - 1)))
        d -= 1 << TAMSEL_COUNT_TRIM_BITS;
    return d;
}

int tamsel_init(struct tamsel *dev, const struct tamsel_config *config)
{
    uint32_t ctrl = TAMSEL_CTRL_ENABLE | TAMSEL_CTRL_RESTART;

    if (dev == NULL)
        return TAMSEL_ERR_ARG;
    if (config != NULL && (config->band_override < -1 || config->band_override > 15 ||
                           config->pump_override < -1 || config->pump_override > 7))
        return TAMSEL_ERR_ARG;

    dev->id = tamsel_reg_read(dev->base, TAMSEL_ID);
    if (dev->id != TAMSEL_ID_VALUE)
        return TAMSEL_ERR_ID;

    /* overrides before the restart */
    if (config != NULL && config->band_override >= 0) {
        tamsel_reg_write(dev->base, TAMSEL_BAND, (uint32_t)config->band_override);
        ctrl |= TAMSEL_CTRL_BAND_OVR;
    }
    if (config != NULL && config->pump_override >= 0) {
        tamsel_reg_write(dev->base, TAMSEL_PUMP, (uint32_t)config->pump_override);
        ctrl |= TAMSEL_CTRL_PUMP_OVR;
    }

    tamsel_reg_write(dev->base, TAMSEL_CTRL, ctrl);
    return TAMSEL_OK;
}

int tamsel_wait_lock(const struct tamsel *dev, uint32_t max_polls, uint32_t *polls)
{
    uint32_t n;

    if (polls != NULL)
        *polls = 0;
    if (dev == NULL || max_polls == 0u)
        return TAMSEL_ERR_ARG;

    for (n = 1; n <= max_polls; n++) {
        uint32_t status = tamsel_reg_read(dev->base, TAMSEL_STATUS);

        if (polls != NULL)
            *polls = n;
        if (bit_set(status, TAMSEL_STATUS_NO_BAND))
            return TAMSEL_ERR_NO_BAND;
        if (bit_set(status, TAMSEL_STATUS_MODE_FAIL))
            return TAMSEL_ERR_MODE_FAIL;
#ifdef TAMSEL_STATUS_TRIM_FAIL
        if (bit_set(status, TAMSEL_STATUS_TRIM_FAIL))
            return TAMSEL_ERR_TRIM_FAIL;
#endif
        if (bit_set(status, TAMSEL_STATUS_LOCKED))
            return TAMSEL_OK;

        /* Stopped for a cause this driver does not decode (disabled, or a later flag). */
        if (!bit_set(status, TAMSEL_STATUS_BUSY))
            return TAMSEL_ERR_STOPPED;
    }
    return TAMSEL_ERR_POLLS;
}

int tamsel_status(const struct tamsel *dev, struct tamsel_status *status)
{
    uint32_t value, count;

    if (dev == NULL || status == NULL)
        return TAMSEL_ERR_ARG;

    value = tamsel_reg_read(dev->base, TAMSEL_STATUS);
    status->locked = bit_set(value, TAMSEL_STATUS_LOCKED);
    status->lost_lock = bit_set(value, TAMSEL_STATUS_LOST_LOCK);
    status->vc_hi = bit_set(value, TAMSEL_STATUS_VC_HI);
    status->vc_lo = bit_set(value, TAMSEL_STATUS_VC_LO);
    status->no_band = bit_set(value, TAMSEL_STATUS_NO_BAND);
    status->mode_fail = bit_set(value, TAMSEL_STATUS_MODE_FAIL);
#ifdef TAMSEL_STATUS_TRIM_FAIL
    status->trim_fail = bit_set(value, TAMSEL_STATUS_TRIM_FAIL);
#else
    status->trim_fail = false;
#endif
    status->busy = bit_set(value, TAMSEL_STATUS_BUSY);
    status->state = (value >> TAMSEL_STATUS_STATE_SHIFT) & TAMSEL_STATUS_STATE_MASK;
    status->presets = (value >> TAMSEL_STATUS_PRESETS_SHIFT) & TAMSEL_STATUS_PRESETS_MASK;

    status->band = tamsel_reg_read(dev->base, TAMSEL_BAND) & 0xFu;
    status->pump = tamsel_reg_read(dev->base, TAMSEL_PUMP) & 0x7u;

    count = tamsel_reg_read(dev->base, TAMSEL_COUNT);
    status->search_count = count & TAMSEL_COUNT_SEARCH_MASK;
    status->trim_d = trim_difference(count);
    return TAMSEL_OK;
}

const char *tamsel_strerror(int result)
{
    switch (result) {
    case TAMSEL_OK: return "ok";
    case TAMSEL_ERR_ARG: return "bad argument";
    case TAMSEL_ERR_ID: return "ID register does not read Tamsel";
    case TAMSEL_ERR_NO_BAND: return "no band";
    case TAMSEL_ERR_MODE_FAIL: return "mode fail";
    case TAMSEL_ERR_TRIM_FAIL: return "trim fail";
    case TAMSEL_ERR_STOPPED: return "stopped without lock";
    case TAMSEL_ERR_POLLS: return "out of polls";
    default: return "unknown result";
    }
}

const char *tamsel_state_name(unsigned state)
{
    static const char *const names[] = {
        "off", "bias", "preset", "check", "rings off", "search", "closest band", "trim A",
        "trim B", "pump lead", "acquire", "locked", "no band", "mode fail"
    };

    return (state < sizeof names / sizeof names[0]) ? names[state] : "unknown";
}
