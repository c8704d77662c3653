// ----------------------------------------------------------------------------
// tables: monotone cubic interpolation of measured curves
// ----------------------------------------------------------------------------
#pragma once

#include <algorithm>
#include <cmath>
#include <vector>

namespace sb {

// Fritsch-Carlson monotone cubic (pchip): no overshoot between measured points, a continuous slope
class Pchip {
public:
    enum class Ends { Linear, Hold };

    Pchip() = default;
    Pchip(std::vector<double> x, std::vector<double> y, Ends ends = Ends::Linear)
        : x_(std::move(x)), y_(std::move(y)), d_(x_.size(), 0.0), ends_(ends) {
        const size_t n = x_.size();
        std::vector<double> h(n - 1), delta(n - 1);
        for (size_t i = 0; i + 1 < n; ++i) {
            h[i] = x_[i + 1] - x_[i];
            delta[i] = (y_[i + 1] - y_[i]) / h[i];
        }
        if (n == 2) {
            d_[0] = d_[1] = delta[0];
            return;
        }
        // interior slopes: weighted harmonic mean, zero at a local extremum
        for (size_t i = 1; i + 1 < n; ++i) {
            if (delta[i - 1] * delta[i] <= 0) {
                d_[i] = 0;
            } else {
                double w1 = 2 * h[i] + h[i - 1], w2 = h[i] + 2 * h[i - 1];
                d_[i] = (w1 + w2) / (w1 / delta[i - 1] + w2 / delta[i]);
            }
        }
        d_[0] = end_slope(h[0], h[1], delta[0], delta[1]);
        d_[n - 1] = end_slope(h[n - 2], h[n - 3], delta[n - 2], delta[n - 3]);
    }

    double lo() const { return x_.front(); }
    double hi() const { return x_.back(); }

    double operator()(double x) const {
        if (x <= x_.front()) return ends_ == Ends::Hold ? y_.front() : y_.front() + d_.front() * (x - x_.front());
        if (x >= x_.back()) return ends_ == Ends::Hold ? y_.back() : y_.back() + d_.back() * (x - x_.back());
        size_t i = segment(x);
        double h = x_[i + 1] - x_[i], t = (x - x_[i]) / h;
        double h00 = (1 + 2 * t) * (1 - t) * (1 - t), h10 = t * (1 - t) * (1 - t);
        double h01 = t * t * (3 - 2 * t), h11 = t * t * (t - 1);
        return h00 * y_[i] + h10 * h * d_[i] + h01 * y_[i + 1] + h11 * h * d_[i + 1];
    }

    double slope(double x) const {
        if (x <= x_.front()) return ends_ == Ends::Hold ? 0.0 : d_.front();
        if (x >= x_.back()) return ends_ == Ends::Hold ? 0.0 : d_.back();
        size_t i = segment(x);
        double h = x_[i + 1] - x_[i], t = (x - x_[i]) / h;
        double dh00 = 6 * t * t - 6 * t, dh10 = 3 * t * t - 4 * t + 1;
        double dh01 = -6 * t * t + 6 * t, dh11 = 3 * t * t - 2 * t;
        return (dh00 * y_[i] + dh01 * y_[i + 1]) / h + dh10 * d_[i] + dh11 * d_[i + 1];
    }

private:
    std::vector<double> x_, y_, d_;
    Ends ends_ = Ends::Linear;

    size_t segment(double x) const {
        size_t i = static_cast<size_t>(std::upper_bound(x_.begin(), x_.end(), x) - x_.begin());
        return std::min(i, x_.size() - 1) - 1;
    }

    // three-point end slope, kept to the sign of the end segment
    static double end_slope(double h0, double h1, double d0, double d1) {
        double d = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1);
        if (d * d0 <= 0) return 0.0;
        if (d0 * d1 <= 0 && std::fabs(d) > std::fabs(3 * d0)) return 3 * d0;
        return d;
    }
};

}  // namespace sb
