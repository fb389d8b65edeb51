/* Cuylo driver */

#include "cuylo.h"

#include <stdarg.h>
#include <stdio.h>

#define CONTROL_KEPT (CUYLO_CTRL_SPREAD_EN | CUYLO_CTRL_TRACK_EN)

static const char *const register_names[] = {
    "CTRL", "DIV_INT", "DIV_FRAC", "SPREAD", "LOCK_CFG", "WD_BOUND", "STATUS", "CODES"
};

static void report(cuylo_device *device, const char *format, ...)
{
    char message[160];
    va_list arguments;

    if (!device->port->log)
        return;
    va_start(arguments, format);
    vsnprintf(message, sizeof message, format, arguments);
    va_end(arguments);
    device->port->log(device->port->context, message);
}

static uint64_t now_ns(cuylo_device *device)
{
    return device->port->now_ns(device->port->context);
}

static void wait_ns(cuylo_device *device, uint32_t ns)
{
    device->port->delay_ns(device->port->context, ns);
}

static double microseconds(uint64_t ns)
{
    return (double)ns * 1e-3;
}

static void describe_write(char *text, size_t size, unsigned address, uint16_t value)
{
    if (address == CUYLO_DIV_INT || address == CUYLO_DIV_FRAC || address == CUYLO_SPREAD)
        snprintf(text, size, "%s %u", register_names[address], value);
    else if (address < sizeof register_names / sizeof register_names[0])
        snprintf(text, size, "%s 0x%04x", register_names[address], value);
    else
        snprintf(text, size, "address 0x%02x 0x%04x", address, value);
}

void cuylo_init(cuylo_device *device, const cuylo_port *port)
{
    device->port = port;
    device->control = CUYLO_CTRL_TRACK_EN;
    device->poll_ns = 20;
    device->lock_limit_ns = 60000;
    device->relock_limit_ns = 6000;
    device->flag_delay_ns = 100;
    device->start_ns = 0;
}

void cuylo_default_config(cuylo_config *config)
{
    config->divide_integer = 16;
    config->divide_fraction = 0;
    config->spread_depth = 0;
    config->window_length = 32;
    config->lock_windows = 4;
    config->unlock_windows = 2;
    config->spread_enable = 0;
    config->track_enable = 1;
}

const char *cuylo_error_name(int code)
{
    switch (code) {
    case CUYLO_OK: return "ok";
    case CUYLO_ERR_REFUSED: return "write refused";
    case CUYLO_ERR_BUS: return "bus access did not complete";
    case CUYLO_ERR_LOCK_TIMEOUT: return "no lock within the limit";
    case CUYLO_ERR_BAND_FAIL: return "band search failed";
    case CUYLO_ERR_GAIN_FAIL: return "gain trim failed";
    case CUYLO_ERR_NO_LOL: return "no loss of lock within the limit";
    case CUYLO_ERR_LOL_STUCK: return "lol does not clear";
    case CUYLO_ERR_ARGUMENT: return "invalid argument";
    default: return "unknown error";
    }
}

/* Register access */

int cuylo_read(cuylo_device *device, unsigned address, uint16_t *value)
{
    return device->port->read(device->port->context, address, value);
}

int cuylo_status(cuylo_device *device, uint16_t *status)
{
    return cuylo_read(device, CUYLO_STATUS, status);
}

int cuylo_codes(cuylo_device *device, unsigned *band, unsigned *cp_code, unsigned *fine)
{
    uint16_t codes;
    int result = cuylo_read(device, CUYLO_CODES, &codes);

    if (result != CUYLO_OK)
        return result;
    *band = codes & 0xf;
    *cp_code = (codes >> 4) & 0x7;
    *fine = (codes >> 7) & 0x7f;
    return CUYLO_OK;
}

static int clear_refused(cuylo_device *device)
{
    uint16_t control, status;
    int result;

    /* Keep spread_en and track_en as they read, since CTRL is written whole */
    result = cuylo_read(device, CUYLO_CTRL, &control);
    if (result != CUYLO_OK)
        return result;
    result = device->port->write(device->port->context, CUYLO_CTRL,
                                 (uint16_t)((control & CONTROL_KEPT) | CUYLO_CTRL_REFUSED_CLR));
    if (result != CUYLO_OK)
        return result;
    result = cuylo_status(device, &status);
    if (result != CUYLO_OK)
        return result;
    report(device, "clear write_refused, STATUS 0x%04x", status);
    return CUYLO_OK;
}

int cuylo_write(cuylo_device *device, unsigned address, uint16_t value)
{
    char text[64];
    uint16_t status;
    int result;

    describe_write(text, sizeof text, address, value);
    report(device, "write %s", text);
    result = device->port->write(device->port->context, address, value);
    if (result != CUYLO_OK)
        return result;

    /* Check every write, because a refused one changes nothing */
    result = cuylo_status(device, &status);
    if (result != CUYLO_OK)
        return result;
    if (status & CUYLO_STATUS_WRITE_REFUSED) {
        report(device, "refused: %s", text);
        result = clear_refused(device);
        return result != CUYLO_OK ? result : CUYLO_ERR_REFUSED;
    }
    if (address == CUYLO_CTRL)
        device->control = value & CONTROL_KEPT;
    return CUYLO_OK;
}

/* Programming and lock */

int cuylo_configure(cuylo_device *device, const cuylo_config *config)
{
    uint16_t lock_cfg;
    int result;

    if (config->window_length > 0xff || config->lock_windows > 0xf || config->unlock_windows > 0xf)
        return CUYLO_ERR_ARGUMENT;
    lock_cfg = (uint16_t)(config->window_length | config->lock_windows << 8 | config->unlock_windows << 12);

    result = cuylo_write(device, CUYLO_DIV_INT, config->divide_integer);
    if (result == CUYLO_OK)
        result = cuylo_write(device, CUYLO_DIV_FRAC, config->divide_fraction);
    if (result == CUYLO_OK)
        result = cuylo_write(device, CUYLO_SPREAD, config->spread_depth);
    if (result == CUYLO_OK)
        result = cuylo_write(device, CUYLO_LOCK_CFG, lock_cfg);
    if (result != CUYLO_OK)
        return result;

    device->control = (uint16_t)((config->spread_enable ? CUYLO_CTRL_SPREAD_EN : 0) |
                                 (config->track_enable ? CUYLO_CTRL_TRACK_EN : 0));
    return CUYLO_OK;
}

int cuylo_start(cuylo_device *device)
{
    uint64_t issued = now_ns(device);
    int result = cuylo_write(device, CUYLO_CTRL, (uint16_t)(device->control | CUYLO_CTRL_START));

    if (result == CUYLO_OK)
        device->start_ns = issued;
    return result;
}

static int poll_lock(cuylo_device *device, uint64_t since_ns, uint32_t limit_ns, uint64_t *lock_ns)
{
    uint32_t polls = limit_ns / (device->poll_ns ? device->poll_ns : 1) + 1;
    uint16_t status = 0;
    uint32_t k;
    int result;

    for (k = 0; k < polls; k++) {
        uint64_t elapsed;

        result = cuylo_status(device, &status);
        if (result != CUYLO_OK)
            return result;
        elapsed = now_ns(device) - since_ns;
        if (status & CUYLO_STATUS_LOCK) {
            *lock_ns = now_ns(device);
            report(device, "lock after %.2f us, STATUS 0x%04x", microseconds(elapsed), status);
            return CUYLO_OK;
        }
        if (status & CUYLO_STATUS_BAND_FAIL) {
            report(device, "band search failed, STATUS 0x%04x", status);
            return CUYLO_ERR_BAND_FAIL;
        }
        if (status & CUYLO_STATUS_GAIN_FAIL) {
            report(device, "gain trim failed, STATUS 0x%04x", status);
            return CUYLO_ERR_GAIN_FAIL;
        }
        if (elapsed > limit_ns)
            break;
        wait_ns(device, device->poll_ns);
    }
    report(device, "no lock within %.2f us, STATUS 0x%04x", microseconds(limit_ns), status);
    return CUYLO_ERR_LOCK_TIMEOUT;
}

int cuylo_wait_lock(cuylo_device *device, uint32_t limit_ns, uint64_t *lock_ns)
{
    return poll_lock(device, device->start_ns, limit_ns, lock_ns);
}

int cuylo_program(cuylo_device *device, const cuylo_config *config, uint64_t *lock_ns)
{
    int result = cuylo_configure(device, config);

    if (result == CUYLO_OK)
        result = cuylo_start(device);
    if (result == CUYLO_OK)
        result = cuylo_wait_lock(device, device->lock_limit_ns, lock_ns);
    return result;
}

/* Loss of lock */

int cuylo_wait_loss(cuylo_device *device, uint32_t limit_ns, uint64_t *lol_ns)
{
    uint32_t step = device->poll_ns ? device->poll_ns : 1;
    uint32_t polls = limit_ns / step + 1;
    uint32_t k;

    /* Watch the pin, since the bus stops with the reference */
    for (k = 0; k < polls; k++) {
        if (device->port->lol_pin(device->port->context)) {
            *lol_ns = now_ns(device);
            report(device, "lol pin asserted");
            return CUYLO_OK;
        }
        wait_ns(device, step);
    }
    report(device, "lol pin still low after %.2f us", microseconds(limit_ns));
    return CUYLO_ERR_NO_LOL;
}

int cuylo_clear_lol(cuylo_device *device)
{
    uint16_t status = 0;
    int result;
    int k;

    result = cuylo_write(device, CUYLO_CTRL, (uint16_t)(device->control | CUYLO_CTRL_LOL_CLR));
    if (result != CUYLO_OK)
        return result;

    /* Allow for the two-flop synchroniser before STATUS shows the clear */
    for (k = 0; k < 8; k++) {
        result = cuylo_status(device, &status);
        if (result != CUYLO_OK)
            return result;
        if (!(status & CUYLO_STATUS_LOL))
            return CUYLO_OK;
        wait_ns(device, device->poll_ns);
    }
    report(device, "lol still set, STATUS 0x%04x", status);
    return CUYLO_ERR_LOL_STUCK;
}

int cuylo_recover(cuylo_device *device, cuylo_recovery *recovery)
{
    uint16_t status;
    int result;

    recovery->restarted = 0;
    recovery->lock_ns = 0;

    /* The first read stalls until the reference returns */
    report(device, "read STATUS, held until the reference returns");
    result = cuylo_status(device, &status);
    if (result != CUYLO_OK) {
        report(device, "bus did not answer: %s", cuylo_error_name(result));
        return result;
    }
    recovery->bus_back_ns = now_ns(device);
    report(device, "bus answers, STATUS 0x%04x", status);

    /* Drop that word and wait out the flag synchroniser, which was not clocked in the gap */
    wait_ns(device, device->flag_delay_ns);

    result = poll_lock(device, recovery->bus_back_ns, device->relock_limit_ns, &recovery->lock_ns);
    if (result == CUYLO_ERR_LOCK_TIMEOUT) {
        report(device, "no relock within %.2f us, restart calibration", microseconds(device->relock_limit_ns));
        recovery->restarted = 1;
        result = cuylo_start(device);
        if (result == CUYLO_OK)
            result = cuylo_wait_lock(device, device->lock_limit_ns, &recovery->lock_ns);
    }
    if (result != CUYLO_OK)
        return result;

    result = cuylo_clear_lol(device);
    if (result != CUYLO_OK)
        return result;
    result = cuylo_status(device, &recovery->status);
    if (result == CUYLO_OK)
        report(device, "lol cleared, STATUS 0x%04x", recovery->status);
    return result;
}
