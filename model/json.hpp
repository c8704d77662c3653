// ----------------------------------------------------------------------------
// json: a small reader of the model's parameter file
// ----------------------------------------------------------------------------
#pragma once

#include <cctype>
#include <cstdlib>
#include <map>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

namespace sb::json {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// value
struct Value {
    enum class Kind { Null, Bool, Number, String, Array, Object };
    Kind kind = Kind::Null;
    bool b = false;
    double num = 0.0;
    std::string str;
    std::vector<Value> arr;
    std::map<std::string, Value> obj;

    bool is_object() const { return kind == Kind::Object; }
    bool is_array() const { return kind == Kind::Array; }
    bool is_number() const { return kind == Kind::Number; }
    bool has(const std::string& key) const { return is_object() && obj.count(key) != 0; }
};

// parser
class Parser {
public:
    explicit Parser(const std::string& text) : s_(text) {}

    Value parse_document() {
        Value v = parse_value();
        skip_space();
        if (i_ != s_.size()) fail("text after the document's end");
        return v;
    }

private:
    const std::string& s_;
    size_t i_ = 0;

    [[noreturn]] void fail(const std::string& what) const {
        size_t line = 1, col = 1;
        for (size_t k = 0; k < i_ && k < s_.size(); ++k) {
            if (s_[k] == '\n') { ++line; col = 1; } else { ++col; }
        }
        throw Error("JSON: " + what + " at line " + std::to_string(line) + ", column " + std::to_string(col));
    }

    void skip_space() {
        while (i_ < s_.size() && std::isspace(static_cast<unsigned char>(s_[i_]))) ++i_;
    }

    char peek() {
        skip_space();
        if (i_ >= s_.size()) fail("unexpected end of text");
        return s_[i_];
    }

    void expect(char c) {
        if (peek() != c) fail(std::string("expected '") + c + "'");
        ++i_;
    }

    bool take_word(const char* w) {
        size_t n = std::char_traits<char>::length(w);
        if (s_.compare(i_, n, w) == 0) { i_ += n; return true; }
        return false;
    }

    Value parse_value() {
        char c = peek();
        Value v;
        if (c == '{') return parse_object();
        if (c == '[') return parse_array();
        if (c == '"') { v.kind = Value::Kind::String; v.str = parse_string(); return v; }
        if (take_word("true")) { v.kind = Value::Kind::Bool; v.b = true; return v; }
        if (take_word("false")) { v.kind = Value::Kind::Bool; v.b = false; return v; }
        if (take_word("null")) return v;
        if (c == '-' || c == '+' || c == '.' || std::isdigit(static_cast<unsigned char>(c))) return parse_number();
        fail("unexpected character");
    }

    Value parse_number() {
        const char* begin = s_.c_str() + i_;
        char* end = nullptr;
        double x = std::strtod(begin, &end);
        if (end == begin) fail("bad number");
        i_ += static_cast<size_t>(end - begin);
        Value v;
        v.kind = Value::Kind::Number;
        v.num = x;
        return v;
    }

    std::string parse_string() {
        expect('"');
        std::string out;
        while (true) {
            if (i_ >= s_.size()) fail("unterminated string");
            char c = s_[i_++];
            if (c == '"') break;
            if (c == '\\') {
                if (i_ >= s_.size()) fail("unterminated escape");
                char e = s_[i_++];
                switch (e) {
                    case '"': out += '"'; break;
                    case '\\': out += '\\'; break;
                    case '/': out += '/'; break;
                    case 'n': out += '\n'; break;
                    case 't': out += '\t'; break;
                    case 'r': out += '\r'; break;
                    case 'b': out += '\b'; break;
                    case 'f': out += '\f'; break;
                    case 'u':
                        if (i_ + 4 > s_.size()) fail("short \\u escape");
                        out += '?';  // names and numbers only: no text outside ASCII is needed
                        i_ += 4;
                        break;
                    default: fail("bad escape");
                }
            } else {
                out += c;
            }
        }
        return out;
    }

    Value parse_array() {
        expect('[');
        Value v;
        v.kind = Value::Kind::Array;
        if (peek() == ']') { ++i_; return v; }
        while (true) {
            v.arr.push_back(parse_value());
            char c = peek();
            ++i_;
            if (c == ']') break;
            if (c != ',') { --i_; fail("expected ',' or ']'"); }
        }
        return v;
    }

    Value parse_object() {
        expect('{');
        Value v;
        v.kind = Value::Kind::Object;
        if (peek() == '}') { ++i_; return v; }
        while (true) {
            if (peek() != '"') fail("expected a key");
            std::string key = parse_string();
            expect(':');
            if (v.obj.count(key)) fail("key \"" + key + "\" given twice");
            v.obj[key] = parse_value();
            char c = peek();
            ++i_;
            if (c == '}') break;
            if (c != ',') { --i_; fail("expected ',' or '}'"); }
        }
        return v;
    }
};

inline Value parse(const std::string& text) { return Parser(text).parse_document(); }

}  // namespace sb::json
