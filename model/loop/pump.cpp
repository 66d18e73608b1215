#include "pump.hpp"
#include "interpolate.hpp"

namespace nakar::loop {

double Pump::up(int code, double vctrl) const
{
    return interpolate(p_.pump_vctrl_v, p_.pump_up_a[code], vctrl);
}

double Pump::down(int code, double vctrl) const
{
    return interpolate(p_.pump_vctrl_v, p_.pump_down_a[code], vctrl);
}

double Pump::output(bool up_on, bool down_on, int code, double vctrl) const
{
    return (up_on ? up(code, vctrl) : 0.0) - (down_on ? down(code, vctrl) : 0.0);
}

}
